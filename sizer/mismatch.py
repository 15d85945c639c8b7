"""Threshold and resistor mismatch of the SKY130 devices"""

import math

NFET_CONSTANT_MV_UM = 3.356
PFET_CONSTANT_MV_UM = 5.856
RES_HIGH_PO_CONSTANT_UM = 2.060e-2


def nfet_factor(width, length):
    return (0.992 + 0.064 / length) * (0.965 + 0.245 / width) * (0.999 + 0.056 / (width * length))


def nfet_sigma_mv(width, length):
    """Threshold sigma of one nfet_01v8, W and L in um"""
    return NFET_CONSTANT_MV_UM / math.sqrt(width * length) * nfet_factor(width, length)


def pfet_sigma_mv(width, length):
    """Threshold sigma of one pfet_01v8, W and L in um"""
    return PFET_CONSTANT_MV_UM / math.sqrt(width * length)


def pair_sigma_mv(width, length, kind="nfet"):
    """Input offset sigma of a matched pair, two independent devices"""
    single = nfet_sigma_mv(width, length) if kind == "nfet" else pfet_sigma_mv(width, length)
    return math.sqrt(2.0) * single


def resistor_sigma(width, length, segments=1):
    """Relative sigma of one res_high_po body made of equal segments in series"""
    return RES_HIGH_PO_CONSTANT_UM / math.sqrt(width * length) / math.sqrt(segments)


def combine(*sigmas):
    return math.sqrt(sum(value * value for value in sigmas))
