import pytest

from nudgebody.characterise import setup
from nudgebody.characterise.run import Candidate, slowest
from nudgebody.spice.session import Job, SpiceError, parse

GOOD_GRID = """[c]
slews_ns = [1, 2, 3, 4, 5]
loads_ff = [0.5, 1, 2, 4, 8]
"""


def grid_file(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


def test_grid_of_the_counts_is_read(tmp_path):
    grid = setup.grids(grid_file(tmp_path, GOOD_GRID))["c"]
    assert len(grid.slews_ns) == setup.SLEWS and len(grid.loads_ff) == setup.LOADS


@pytest.mark.parametrize("line, words", [
    ("slews_ns = [1, 2, 3, 4, 5, 6]", "must hold 5"),
    ("slews_ns = [1, 2, 3, 4]", "must hold 5"),
    ("slews_ns = [1, 2, 3, 3, 5]", "must rise"),
    ("slews_ns = [0, 2, 3, 4, 5]", "positive"),
])
def test_grid_just_past_its_limits_is_refused(tmp_path, line, words):
    text = GOOD_GRID.replace("slews_ns = [1, 2, 3, 4, 5]", line)
    with pytest.raises(setup.SetupError, match=words):
        setup.grids(grid_file(tmp_path, text))


def test_garbled_grid_names_its_file(tmp_path):
    with pytest.raises(setup.SetupError, match="grid.toml"):
        setup.grids(grid_file(tmp_path, "[c\nslews_ns = "))


def test_missing_history_is_refused(tmp_path):
    config = tmp_path / "signoff" / "x.toml"
    config.parent.mkdir()
    config.write_text("[library]\ncells = ['a']\n")
    with pytest.raises(setup.SetupError, match="step_ns"):
        setup.history_ns(config)


def candidate(side):
    return Candidate("A", 0, (("B", side),), "Y", True)


@pytest.mark.parametrize("first, second, picked", [(2.0, 1.0, 0), (1.0, 2.0, 1)])
def test_slowest_side_state_in_both_orders(first, second, picked):
    options = [candidate(0), candidate(1)]
    chosen = slowest({options[0]: first, options[1]: second})
    assert chosen[("A", "Y", "rise")] is options[picked]


def jobs():
    return [Job("j1", measures=[("delay", "x"), ("slew", "x")])]


def test_results_are_read():
    assert parse("@@ j1 delay 1.5E-06\n@@ j1 slew 2e-6\n", jobs()) == {"j1": {"delay": 1.5e-6, "slew": 2e-6}}


@pytest.mark.parametrize("text, words", [
    ("@@ j1 delay 1.5E-06\n", "missing"),
    ("@@ j1 delay\n@@ j1 slew 2e-6\n", "no value for delay"),
    ("@@ j1 delay 1.5E-06\n@@ j1 slew 2e-6x\n", "not a number"),
    ("@@ j1 delay nan\n@@ j1 slew 2e-6\n", "nan"),
    ("", "missing"),
])
def test_missing_or_garbled_output_fails(text, words):
    with pytest.raises(SpiceError, match=words):
        parse(text, jobs())


def test_state_names_survive_pins_with_digits():
    from nudgebody.characterise.liberty import _states, _when
    from nudgebody.characterise.run import _state_name
    state = {"A1": 1, "A2": 0, "B1": 1}
    assert _states(_state_name(state)) == (("A1", 1), ("A2", 0), ("B1", 1))
    assert _when(_states(_state_name(state))) == "A1&!A2&B1"
