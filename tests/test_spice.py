import pytest

from pwm.spice import SimulationError, checked_log, printed


def test_clean_log_passes():
    checked_log("bench", "node32_rise = 1.2e-07\nWarning: redefinition of .subckt, ignored\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xline.n32)",
    "Error: time reversal (3.2336e-07->3.233539949e-07) in Icarus Shim VPI!",
])
def test_errors_fail(line):
    with pytest.raises(SimulationError):
        checked_log("bench", f"start\n{line}\nend\n")


def test_printed_figures_must_all_be_there():
    assert printed("vctrl_trim = 0.9528\n", ["vctrl_trim"]) == {"vctrl_trim": 0.9528}
    with pytest.raises(SimulationError):
        printed("vctrl_trim = \n", ["vctrl_trim"])
