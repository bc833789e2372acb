* tester reference, held half a step above 0.900 V
vtst vtst0 0 0.9017
rtst vtst0 vref 50
ctst vref 0 1.5p

* preamplifier input stage, through an ammeter
* each bench sets the reference as v(ilset); the stage draws 9.5 times it
vld vreg vload 0
* the reference fades out below 0.1 V so that it cannot hold vreg negative, along a tanh,
* because a max() kink there held one mismatch sample's first microsecond at 67 s; the
* 1 nA floor keeps the stage out of an exact zero-current state
bil vload ref i=(v(ilset)+1n)*(1+tanh((v(vload)-0.1)/0.025))/2
vcm cm 0 0.6
XLOAD vload 0 ref cm preamp_load
