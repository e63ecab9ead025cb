# Fitted model of one corner

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ModelError
from .lattice import Arm, Lattice


@dataclass(frozen=True)
class FittedModel:
    corner: str
    lattice: Lattice
    ron_slope: float                # dRon/dVg of each on switch, ohm/V
    transfer_frequency: np.ndarray  # Hz
    transfer: np.ndarray            # VDD to an on-gate, V/V
    transfer_20mhz: complex
    transistor_spur_dbc: float


def lattice_from_dict(data):
    try:
        arms = tuple(Arm(**arm) for arm in data["arms"])
        return Lattice(arms=arms, c_p_in=data["c_p_in"], c_p_out=data["c_p_out"],
                       lead=data["lead"], q=data["q"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"lattice entry is incomplete: {error}") from None


def load(path):
    """Read the model.json that the model bench leaves in its run folder."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file not found")
    try:
        data = json.loads(path.read_text())
        transfer = data["transfer"]
        model = FittedModel(
            corner=data["corner"],
            lattice=lattice_from_dict(data["lattice"]),
            ron_slope=float(data["ron_slope_ohm_per_v"]),
            transfer_frequency=np.asarray(transfer["frequency"], dtype=float),
            transfer=np.asarray(transfer["real"], dtype=float) + 1j * np.asarray(transfer["imag"], dtype=float),
            transfer_20mhz=complex(*data["transfer_20mhz"]),
            transistor_spur_dbc=float(data["transistor_spur_dbc"]),
        )
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a model result ({error})") from None
    if len(model.transfer_frequency) != len(model.transfer) or len(model.transfer) < 2:
        raise ModelError(f"{path}: supply transfer is malformed")
    if not np.all(np.isfinite(model.transfer)) or not np.isfinite(model.ron_slope):
        raise ModelError(f"{path}: a value is not finite")
    return model
