import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import agree  # noqa: E402


INPUTS = {"neg": -0.675, "pos": 0.675, "mid": 0.0}


def codes(neg, pos, mid):
    return {"neg": neg, "pos": pos, "mid": mid}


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
    assert agree.largest_difference(INPUTS, transistor, model) == 2
    assert agree.largest_difference(INPUTS, model, transistor) == 2


def test_difference_below_one_code_counts_where_the_byte_changes():
    assert agree.largest_difference(INPUTS, codes(-29458, 29458, -1), codes(-29458, 29458, 0)) == 1
    assert agree.largest_difference(INPUTS, codes(-29458, 29458, 200), codes(-29458, 29458, 0)) == 0


def test_missing_code_fails():
    with pytest.raises(agree.AgreeError):
        agree.largest_difference(INPUTS, {"neg": 1, "pos": 2}, codes(1, 2, 3))


def test_model_output_is_read_by_input():
    text = ("u = 0.675 dout = 29458 ovr = 0\n"
            "u = -0.675 dout = -29458 ovr = 0\n"
            "u = 0.0 dout = 0 ovr = 0\n")
    assert agree.read_model_codes(INPUTS, text) == codes(-29458, 29458, 0)


def test_model_output_missing_or_foreign_input_fails():
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes(INPUTS, "u = 0.675 dout = 29458 ovr = 0\n")
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes(INPUTS, "u = 0.5 dout = 21845 ovr = 0\nu = 0.675 dout = 1 ovr = 0\n")
    with pytest.raises(agree.AgreeError):
        agree.read_model_codes(INPUTS, "garbled\n")


def test_inputs_keep_their_order_and_need_the_three_points():
    text = "# comment\nneg -0.675\npos 0.675  # full scale\n\nup 0.2843\nmid 0\n"
    inputs = agree.read_inputs(text)
    assert list(inputs) == ["neg", "pos", "up", "mid"]
    assert inputs["up"] == 0.2843
    with pytest.raises(agree.AgreeError):
        agree.read_inputs("neg -0.675\npos 0.675\nup 0.2843\n")


def test_garbled_repeated_or_out_of_range_inputs_fail():
    base = "neg -0.675\npos 0.675\nmid 0\n"
    for extra in ("up\n", "up 0.2 0.3\n", "up nan\n", "up 0.8\n", "neg 0.1\n", "Up 0.1\n", "up 0.1x\n"):
        with pytest.raises(agree.AgreeError):
            agree.read_inputs(base + extra)


def test_project_inputs_are_neither_symmetric_nor_round():
    inputs = agree.read_inputs(agree.CASES.read_text())
    others = [value for value in inputs.values() if value not in agree.REQUIRED]
    assert len(others) >= 2
    for value in others:
        assert -value not in inputs.values()
        assert round(value, 2) != value


def test_transistor_codes_are_read_by_name():
    text = ("dout_neg            =  -2.945800e+04\n"
            "dout_pos            =  2.945800e+04\n"
            "ready_mid = 1e-4\n"
            "dout_mid            =  0.000000e+00\n")
    assert agree.read_transistor_codes(INPUTS, text) == codes(-29458, 29458, 0)
    with pytest.raises(agree.AgreeError):
        agree.read_transistor_codes(INPUTS, text.replace("0.000000e+00", "0.5"))
    with pytest.raises(agree.AgreeError):
        agree.read_transistor_codes(INPUTS, text.replace("-2.945800e+04", "failed"))
    with pytest.raises(agree.AgreeError):
        agree.read_transistor_codes(INPUTS, text.splitlines()[0])


def test_stimulus_steps_each_input_before_its_start():
    inputs = {"neg": -0.675, "up": 0.2843, "pos": 0.675, "mid": 0.0}
    parts = agree.stimulus(inputs)
    inp = parts["INP"].split()
    pairs = list(zip(inp[0::2], inp[1::2]))
    # the second input is set 1 us before the second start, at 68.2 us, and held until the third
    assert ("67.2000u", "{cm-0.337500*vref}") in pairs
    assert ("67.2020u", "{cm+0.142150*vref}") in pairs
    assert ("105.2000u", "{cm+0.142150*vref}") in pairs
    assert "{cm-0.142150*vref}" in parts["INN"]
    start = parts["START"].split()
    rising = [time for time, level in zip(start[0::2], start[1::2]) if level == "{vdd}"]
    assert rising[0::2] == ["30.2020u", "68.2020u", "106.2020u", "144.2020u"]
    assert parts["TEND"] == "181.0000u"
    assert parts["MEASURES"].count("meas tran dout_") == 4
    assert "rise=2" in parts["MEASURES"].splitlines()[3]
