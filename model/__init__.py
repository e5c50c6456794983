"""Phase-domain model of the loop, built from block characterisation."""

from model.compare import model_error_pct
from model.parameters import CharacterisationError, LoopParameters, Tuning, characterisation, nominal
from model.phase import ModelError, PhaseModel, Trajectory
from model.summary import ESTIMATED_FIGURES, figures

__all__ = [
    "CharacterisationError",
    "ESTIMATED_FIGURES",
    "LoopParameters",
    "ModelError",
    "PhaseModel",
    "Trajectory",
    "Tuning",
    "characterisation",
    "figures",
    "model_error_pct",
    "nominal",
]
