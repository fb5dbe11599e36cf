# Hand capacitance of cmim arrays

from rapt.analysis.operating_point import CAP_SCALE

# cap_carea at cap_typ and the CJSW of the cmim_core model
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18


class CapacitanceError(ValueError):
    """A hand capacitance was asked for at a cap case the kit does not have."""


def array_capacitance(array, case: str = "cap_typ") -> float:
    """PLUS to MINUS of a CapArray, units x (area w l + edge 2 (w + l)), at cap_typ, cap_bcs or cap_wcs."""
    if case not in CAP_SCALE:
        raise CapacitanceError(f"unknown cap case {case!r}, expected one of {', '.join(CAP_SCALE)}")

    # Scale only the area term, because the kit's cap corners move cap_carea and leave CJSW alone
    area = AREA_F_PER_UM2 * CAP_SCALE[case] * array.w * array.l
    edge = EDGE_F_PER_UM * 2 * (array.w + array.l)
    return array.units * (area + edge)
