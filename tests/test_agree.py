import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import agree  # noqa: E402


def codes(neg, pos, mid):
    return {"dout_neg": neg, "dout_pos": pos, "dout_mid": mid}


def test_eight_bit_code_is_the_top_byte():
    assert agree.code8(-29458) == -116
    assert agree.code8(29458) == 115
    assert agree.code8(0) == 0
    assert agree.code8(-1) == -1
    assert agree.code8(255) == 0
    assert agree.code8(256) == 1


def test_code_outside_sixteen_bits_fails():
    with pytest.raises(agree.AgreeError):
        agree.code8(32768)


def test_largest_difference_in_either_order():
    transistor = codes(-29458, 29458, 0)
    model = codes(-29458 - 512, 29458, 300)
    assert agree.largest_difference(transistor, model) == 2
    assert agree.largest_difference(model, transistor) == 2


def test_difference_below_one_code_counts_where_the_byte_changes():
    assert agree.largest_difference(codes(-29458, 29458, -1), codes(-29458, 29458, 0)) == 1
    assert agree.largest_difference(codes(-29458, 29458, 200), codes(-29458, 29458, 0)) == 0


def test_missing_code_fails():
    with pytest.raises(agree.AgreeError):
        agree.largest_difference({"dout_neg": 1, "dout_pos": 2}, codes(1, 2, 3))


def test_model_output_is_read_by_input():
    text = ("u = 0.675 dout = 29458 ovr = 0\n"
            "u = -0.675 dout = -29458 ovr = 0\n"
            "u = 0.0 dout = 0 ovr = 0\n")
    assert agree.read_model_codes(text) == codes(-29458, 29458, 0)


def test_model_output_missing_or_foreign_input_fails():
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes("u = 0.675 dout = 29458 ovr = 0\n")
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes("u = 0.5 dout = 21845 ovr = 0\nu = 0.675 dout = 1 ovr = 0\n")
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes("garbled\n")
