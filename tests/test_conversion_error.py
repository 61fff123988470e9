import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("conversion_error", ROOT / "benches" / "conversion_error.py")
conversion_error = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion_error)


def log(neg, pos, mid):
    return (f"dout_neg            =  {neg:e}\n"
            f"dout_pos            =  {pos:e}\n"
            f"dout_mid            =  {mid:e}\n")


def test_ideal_codes_give_no_error():
    codes = conversion_error.read_codes(log(-29491, 29491, 0))
    assert conversion_error.midscale_error(codes, 12) == pytest.approx(0, abs=1e-9)


def test_known_offset_in_lsb12_and_lsb8():
    # 0.9 * 32768 either side: one LSB12 is 16 codes, one LSB8 256
    codes = conversion_error.read_codes(log(-29491, 29491, 48))
    assert conversion_error.midscale_error(codes, 12) == pytest.approx(48 / 16, rel=1e-4)
    assert conversion_error.midscale_error(codes, 8) == pytest.approx(48 / 256, rel=1e-4)


def test_gain_error_is_taken_out_and_the_lsb_follows_the_line():
    # half the gain: the line is half as steep, so 24 codes off is again 3 LSB12
    codes = conversion_error.read_codes(log(-14746, 14746, -24))
    assert conversion_error.midscale_error(codes, 12) == pytest.approx(24 / 8.0, rel=1e-3)


def test_offset_of_the_endpoints_is_taken_out():
    codes = conversion_error.read_codes(log(-29491 + 100, 29491 + 100, 100 + 32))
    assert conversion_error.midscale_error(codes, 12) == pytest.approx(2.0, rel=1e-4)


def test_error_sign_does_not_matter_either_way():
    high = conversion_error.read_codes(log(-29491, 29491, 40))
    low = conversion_error.read_codes(log(-29491, 29491, -40))
    assert conversion_error.midscale_error(high, 12) == conversion_error.midscale_error(low, 12)


def test_swapped_endpoints_fail():
    codes = conversion_error.read_codes(log(29491, -29491, 0))
    with pytest.raises(ValueError):
        conversion_error.midscale_error(codes, 12)


def test_missing_code_fails():
    text = "dout_neg = -29491\ndout_pos = 29491\n"
    with pytest.raises(ValueError):
        conversion_error.read_codes(text)


def test_garbled_code_fails():
    with pytest.raises(ValueError):
        conversion_error.read_codes(log(-29491, 29491, 0).replace("0.000000e+00", "nan0x"))
    with pytest.raises(ValueError):
        conversion_error.read_codes(log(-29491, 29491, 0.5))
    with pytest.raises(ValueError):
        conversion_error.read_codes(log(-40000, 29491, 0))


def test_unknown_resolution_fails():
    codes = conversion_error.read_codes(log(-29491, 29491, 0))
    with pytest.raises(ValueError):
        conversion_error.midscale_error(codes, 10)


def test_offset_is_the_midscale_code_and_gain_the_span():
    # a span of 58000 codes against the ideal 58982.4 is 1.6655 % low
    codes = conversion_error.read_codes(log(-28000, 30000, 827))
    offset, gain = conversion_error.offset_and_gain(codes)
    assert offset == 827
    assert gain == pytest.approx(-1.66557, abs=1e-4)


def test_gain_error_of_a_halved_span_and_of_the_ideal_codes():
    codes = conversion_error.read_codes(log(-14746, 14746, 0))
    assert conversion_error.offset_and_gain(codes)[1] == pytest.approx(-50.0, abs=0.01)
    codes = conversion_error.read_codes(log(-29491, 29491, 0))
    assert conversion_error.offset_and_gain(codes)[1] == pytest.approx(-0.000678, abs=1e-5)
    codes = conversion_error.read_codes(log(-30000, 30000, 0))
    assert conversion_error.offset_and_gain(codes)[1] == pytest.approx(1.72526, abs=1e-4)


def test_report_prints_every_figure():
    text = conversion_error.report(conversion_error.read_codes(log(-29458, 29458, 12)), 8)
    names = [line.split(" = ")[0] for line in text.splitlines()]
    assert names == ["mid_err_lsb", "offset_codes", "gain_err_pct"]
    assert "gain_err_pct = -0.1126" in text


def test_swapped_endpoints_fail_for_the_gain_too():
    codes = conversion_error.read_codes(log(29491, -29491, 0))
    with pytest.raises(ValueError):
        conversion_error.offset_and_gain(codes)
