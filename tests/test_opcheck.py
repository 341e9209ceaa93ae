import pytest

from fantail import opcheck

GOOD = "x\nopcheck vin_mv = 7.874e+02 degen_mv = 1.500e+02\n"


def test_point_inside_its_band_passes():
    assert opcheck.check_run(GOOD, process="tt", vdd=1.2) == [(787.4, 150.0)]


def test_fallback_to_transient_op_fails():
    with pytest.raises(opcheck.OperatingPointError, match="transient"):
        opcheck.check_run("Note: Transient op started\n" + GOOD, process="tt", vdd=1.2)


def test_level_off_the_table_fails_on_either_side():
    for line in ("opcheck vin_mv = 700 degen_mv = 150", "opcheck vin_mv = 870 degen_mv = 150",
                 "opcheck vin_mv = 790 degen_mv = 60", "opcheck vin_mv = 790 degen_mv = 300"):
        with pytest.raises(opcheck.OperatingPointError, match="off the DC table"):
            opcheck.check_run(line + "\n", process="tt", vdd=1.2)


def test_every_probe_line_is_checked_in_either_order():
    bad = "opcheck vin_mv = 300 degen_mv = 150\n"
    for text in (GOOD + bad, bad + GOOD):
        with pytest.raises(opcheck.OperatingPointError):
            opcheck.check_run(text, process="tt", vdd=1.2)


def test_missing_or_garbled_probe_fails():
    with pytest.raises(opcheck.OperatingPointError, match="no 'opcheck' line"):
        opcheck.check_run("nothing here\n", process="tt", vdd=1.2)
    with pytest.raises(opcheck.OperatingPointError):
        opcheck.check_run("opcheck vin_mv = 6.3.0 degen_mv = 150\n", process="tt", vdd=1.2)
    with pytest.raises(opcheck.OperatingPointError, match="no DC band"):
        opcheck.check_run(GOOD, process="nokit", vdd=1.2)


def test_process_from_corner_name():
    assert opcheck.process_of("ss_cold") == "ss"
    assert opcheck.process_of("ff_hot") == "ff"


def test_supply_moves_the_input_level_not_the_band():
    low = "opcheck vin_mv = 670 degen_mv = 150\n"  # 1.08 V less 410 mV
    assert opcheck.check_run(low, process="tt", vdd=1.08)
    with pytest.raises(opcheck.OperatingPointError):
        opcheck.check_run(low, process="tt", vdd=1.32)


def test_missing_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(opcheck.OperatingPointError, match="no supply"):
        opcheck.check_run(GOOD, process="tt")


def test_degeneration_band_can_be_left_out_for_the_shorted_copy():
    shorted = "opcheck vin_mv = 790 degen_mv = 0.0\n"
    with pytest.raises(opcheck.OperatingPointError, match="degen_mv"):
        opcheck.check_run(shorted, process="tt", vdd=1.2)
    assert opcheck.check_run(shorted, process="tt", vdd=1.2, degen=False)
    with pytest.raises(opcheck.OperatingPointError, match="vsg_mv"):
        opcheck.check_run("opcheck vin_mv = 300 degen_mv = 0.0\n", process="tt", vdd=1.2, degen=False)
