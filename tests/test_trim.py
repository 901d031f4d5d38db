import pytest

from northrail import divider
from northrail.trim import TARGET, TrimError, first_code, parse_outputs, trim, worst_error


def regulator(offset, load_drop=0.001):
    """Outputs at 50 and 500 uA of a regulator whose divider is nominal but for an offset."""
    calls = []

    def measure(code):
        calls.append(code)
        level = divider.nominal_vout(code) + offset
        return [level + load_drop / 2, level - load_drop / 2]

    return measure, calls


@pytest.mark.parametrize("offset, code", [(0.012, 13), (-0.012, 19), (0.020, 11), (-0.020, 21), (0.0, 16)])
def test_code_from_known_offset(offset, code):
    measure, calls = regulator(offset)
    untrimmed, chosen, outputs = trim(measure)
    assert untrimmed == pytest.approx(offset, abs=1e-9)
    assert chosen == code
    assert calls[0] == 16
    assert worst_error(outputs) <= divider.lsb(chosen) / 2 + 0.0005


def test_first_code_sign_and_scale():
    lsb = divider.lsb(16)
    assert first_code(3 * lsb, lsb) == 13
    assert first_code(-3 * lsb, lsb) == 19
    assert first_code(6 * lsb, lsb) == 10


def test_codes_clamp_at_the_ends():
    assert trim(regulator(0.2)[0])[1] == 0
    assert trim(regulator(-0.2)[0])[1] == 31


def test_one_step_when_first_code_misses():
    # The first code lands 0.6 LSB high, and the step below it brings the output within 0.4 LSB
    lsb = divider.lsb(16)
    levels = {16: TARGET + 3 * lsb, 13: TARGET + 0.6 * lsb, 12: TARGET - 0.4 * lsb, 14: TARGET + 1.6 * lsb}

    untrimmed, code, outputs = trim(lambda code: [levels[code]] * 2)
    assert code == 12
    assert worst_error(outputs) == pytest.approx(0.4 * lsb)


def test_step_is_kept_only_when_it_helps():
    lsb = divider.lsb(16)
    levels = {16: TARGET + 3 * lsb, 13: TARGET + 0.6 * lsb, 12: TARGET - 0.7 * lsb}
    assert trim(lambda code: [levels[code]] * 2)[1] == 13


def test_worst_error_in_both_orders():
    assert worst_error([0.951, 0.946]) == pytest.approx(0.004)
    assert worst_error([0.946, 0.951]) == pytest.approx(0.004)
    assert worst_error([0.953, 0.949]) == pytest.approx(0.003)


def test_parse_outputs():
    assert parse_outputs("vout_50u = 9.512e-01\nvout_500u = 9.481e-01\n") == pytest.approx([0.9512, 0.9481])


@pytest.mark.parametrize("text", ["", "vout_50u = 9.5e-01\n", "vout_50u = 9.5e-01\nvout_500u = nan\n",
                                  "vout_50u = 9.5e-01\nvout_500u = abc\n", "vout_50u = 9.5e-01\nvout_500u = 4.2e+02\n"])
def test_parse_outputs_fails_on_missing_or_garbled(text):
    with pytest.raises(TrimError):
        parse_outputs(text)
