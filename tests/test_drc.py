"""Kit DRC (deep, extra rules on, no density): every cell between taps, the abutment array with
flipped rows sharing rails, and a row of the widest tapless cells filling the largest tap gap."""


def test_drc_zero_errors(drc_result):
    assert drc_result == {}, f"kit DRC violations: {drc_result}"
