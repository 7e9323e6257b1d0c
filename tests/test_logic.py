import pytest

from kulta import logic


def reset_model():
    model = logic.Register()
    model.reset()
    return model


def cycles_until_idle(model, shot=0, gain_in=0b10, walk_in=0b000, limit=10000):
    for count in range(1, limit):
        model.clock(shot, gain_in, walk_in)
        if not model.busy:
            return count
    raise AssertionError("the model stayed busy")


def test_reset_gives_the_reset_code_and_one_settle_window():
    print("resetting the model with the reset code at its inputs")
    model = reset_model()
    assert model.outputs() == (0b10, 0b000, 1)
    assert cycles_until_idle(model) == 2048


def test_shot_window_is_128_cycles():
    print("firing one shot while idle")
    model = reset_model()
    cycles_until_idle(model)
    model.clock(1, 0b10, 0b000)
    assert model.outputs() == (0b10, 0b000, 1)
    assert cycles_until_idle(model) == 128


def test_shot_in_a_settle_window_is_dropped():
    print("firing a shot in the middle of a settle window")
    model = reset_model()
    for _ in range(100):
        model.clock(0, 0b10, 0b000)
    model.clock(1, 0b10, 0b000)
    assert model.events["dropped_shot"] == 1
    assert cycles_until_idle(model) == 2048 - 101


def test_code_change_in_a_window_joins_a_settle_window_at_once():
    print("changing the code inside a shot window")
    model = reset_model()
    cycles_until_idle(model)
    model.clock(1, 0b10, 0b000)
    for _ in range(127):
        model.clock(0, 0b01, 0b011)
        assert model.outputs() == (0b10, 0b000, 1)
    model.clock(0, 0b01, 0b011)
    assert model.outputs() == (0b01, 0b011, 1)
    assert cycles_until_idle(model, gain_in=0b01, walk_in=0b011) == 2048


def test_shot_wins_over_a_code_change_in_one_cycle():
    print("firing a shot in the cycle in which the code changes")
    model = reset_model()
    cycles_until_idle(model)
    model.clock(1, 0b00, 0b111)
    assert model.outputs() == (0b10, 0b000, 1)
    assert model.remaining == 128


def test_model_needs_a_reset_first():
    print("clocking a model that was never reset")
    with pytest.raises(ValueError, match="reset"):
        logic.Register().clock(0, 0, 0)


def test_figure_line_reads_one_integer():
    print("reading figures from simulation output")
    assert logic.figure_line("checked = 12\nfailures = 3\n", "failures") == 3
    with pytest.raises(SystemExit, match="found 0"):
        logic.figure_line("checked = 12\n", "failures")
    with pytest.raises(SystemExit, match="found 2"):
        logic.figure_line("failures = 0\nfailures = 1\n", "failures")
    with pytest.raises(SystemExit, match="unparsed"):
        logic.figure_line("failures = x\n", "failures")


def test_bench_passes_the_register(tmp_path):
    print("running the bench and the reset test on kulta_ctrl, 5000 random cycles")
    assert logic.main(["--out", str(tmp_path), "--cycles", "5000", "--check"]) == 0
