"""TOKAR brown-out thresholds from the divider and the comparator.

    Vfall(T) = (vreg + Vos) / k_fall(T)    k_fall = (Rb + Rh) / (Ra + Rb + Rh), flag set, Mh off
    Vrise(T) = (vreg + Vos) / k_rise(T)    k_rise = Rb / (Ra + Rb), flag clear, Mh across Rh

k_fall and k_rise are the tap over vdd in block runs at 0, 27 and 70 C, and Vos is the
mean of the tap less vreg where the flag falls and where it rises at 27 C (model/blocks.py).
"""

import json
from dataclasses import asdict, dataclass

from model.tokar import Linear, ModelError

# divider units of 61 kohm as drawn
RA, RB, RH = 11, 27.5, 2.5
K_FALL = (RB + RH) / (RA + RB + RH)
K_RISE = RB / (RA + RB)


@dataclass(frozen=True)
class Parameters:
    k_fall: Linear
    k_rise: Linear
    offset: float


def fall_threshold(p, celsius, vreg):
    return (vreg + p.offset) / p.k_fall.at(celsius)


def rise_threshold(p, celsius, vreg):
    return (vreg + p.offset) / p.k_rise.at(celsius)


def to_json(p):
    return json.dumps(asdict(p), indent=1)


def from_json(text):
    """Parameters written by to_json; a missing or extra field is an error."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"unreadable flag parameters: {error}") from None
    names = {"k_fall", "k_rise", "offset"}
    if not isinstance(data, dict) or set(data) != names:
        raise ModelError(f"flag parameters are not {sorted(names)}")
    try:
        return Parameters(Linear(**data["k_fall"]), Linear(**data["k_rise"]), float(data["offset"]))
    except (TypeError, ValueError) as error:
        raise ModelError(f"unreadable flag parameters: {error}") from None
