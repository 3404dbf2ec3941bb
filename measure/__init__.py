"""Lane bench measurement: PAM4 coding, waveforms, decisions, alignment, eye."""

from measure.align import align
from measure.decisions import decisions
from measure.eye import Eye, OuterLevels, middle_eye, outer_levels, slicer_thresholds, sweep_phases
from measure.pam4 import (
    PRBS7_PERIOD,
    PRBS7_START,
    SYMBOLS,
    gray_symbols,
    prbs7,
    symbols_to_bits,
    thermometer_symbols,
)
from measure.pwl import pam4_pwl, write_pwl, write_pwl_source
from measure.waveform import read_wrdata, sample

__all__ = [
    "Eye",
    "OuterLevels",
    "PRBS7_PERIOD",
    "PRBS7_START",
    "SYMBOLS",
    "align",
    "decisions",
    "gray_symbols",
    "middle_eye",
    "outer_levels",
    "pam4_pwl",
    "prbs7",
    "read_wrdata",
    "sample",
    "slicer_thresholds",
    "sweep_phases",
    "symbols_to_bits",
    "thermometer_symbols",
    "write_pwl",
    "write_pwl_source",
]
