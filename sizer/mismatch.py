"""Threshold and resistor mismatch of the SKY130 devices"""

import math

# Mismatch constants of the kit's global model parameters
NFET_CONSTANT_MV_UM = 3.356
PFET_CONSTANT_MV_UM = 5.856
POLY_BODY_CONSTANT_UM = 2.060e-2
POLY_HEAD_CONSTANT_SQRT_UM = 6.300e-2


def nfet_factor(width, length):
    """Geometry factor that the kit's nfet_01v8 applies to its threshold shift, W and L in um"""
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


def poly_sigma_ohms(body_ohms, head_ohms, width, length):
    """Sigma of one res_high_po instance, body and contact head drawn independently"""
    body = body_ohms * POLY_BODY_CONSTANT_UM / math.sqrt(width * length)
    head = head_ohms * POLY_HEAD_CONSTANT_SQRT_UM / math.sqrt(width)
    return math.hypot(body, head)


def combine(*sigmas):
    return math.sqrt(sum(value * value for value in sigmas))
