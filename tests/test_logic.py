# Dual-rail logic tests

from types import SimpleNamespace

import pytest

from esdualrail import logic
from esdualrail.cells import dr_and2, dr_chk2

LEVELS = {"A": 1, "B": 0, "C": 1}


def stand_in(**function):
    """A two-pair cell like dr_and2 with the output functions given."""
    return SimpleNamespace(NAME="dr_test", CLOCK="PC", PAIRS=(("A_T", "A_F"), ("B_T", "B_F")), FUNCTION=function)


def static_stand_in(**function):
    """A two-pair static cell like dr_chk2 with the output functions given."""
    return SimpleNamespace(NAME="dr_test", CLOCK=None, PAIRS=(("A_T", "A_F"), ("B_T", "B_F")), FUNCTION=function)


def side_states(arcs, output, related):
    found = [arc for arc in arcs if arc.output == output and arc.related == related]
    assert len(found) == 1
    return [dict(state) for state in found[0].states]


# Expressions

@pytest.mark.parametrize("expression, value", [
    ("A", True),
    ("A & B", False),
    ("A | B", True),
    ("!B", True),
    ("!(A & C)", False),
    ("(A & !B) | (B & C)", True),
    ("A&B|C", True),
])
def test_evaluate_well_formed(expression, value):
    assert logic.evaluate(expression, LEVELS) is value


@pytest.mark.parametrize("expression", ["", "A &", "(A | B", "A B", "A & & B", "A + B", "A ^ B", "A == B",
                                        "A (B | C)", "A & ()"])
def test_evaluate_malformed_fails(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, LEVELS)


@pytest.mark.parametrize("expression", ["A & Z", "nokit", "A | __import__"])
def test_evaluate_unknown_name_fails(expression):
    with pytest.raises(logic.LogicError, match="has no level"):
        logic.evaluate(expression, LEVELS)


def test_liberty_function_drops_spaces():
    assert logic.liberty_function("PC & (A_F | B_F)") == "(PC&(A_F|B_F))"


# Words and arcs of dr_and2

def test_words_of_dr_and2():
    words = logic.words(dr_and2)
    assert len(words) == 9
    assert words[0] == {"A_T": 0, "A_F": 0, "B_T": 0, "B_F": 0}
    assert len({tuple(sorted(word.items())) for word in words}) == 9
    assert all(logic.is_legal(dr_and2, word) for word in words)


def test_full_words_of_dr_and2():
    words = logic.full_words(dr_and2)
    assert len(words) == 4
    assert all(word["A_T"] != word["A_F"] and word["B_T"] != word["B_F"] for word in words)
    assert words == [word for word in logic.words(dr_and2) if word in words]


def test_clock_arcs_of_dr_and2():
    arcs = logic.clock_arcs(dr_and2)
    assert [(arc.output, arc.related) for arc in arcs] == [("X_T", "PC"), ("X_F", "PC")]
    assert side_states(arcs, "X_T", "PC") == [{"A_F": 0, "A_T": 1, "B_F": 0, "B_T": 1}]
    states = side_states(arcs, "X_F", "PC")
    assert len(states) == 5
    assert all(state["A_F"] or state["B_F"] for state in states)


def test_data_arcs_of_dr_and2():
    arcs = logic.data_arcs(dr_and2)
    assert sorted((arc.related, arc.output) for arc in arcs) == \
        [("A_F", "X_F"), ("A_T", "X_T"), ("B_F", "X_F"), ("B_T", "X_T")]
    assert side_states(arcs, "X_F", "A_F") == [{"A_F": 0, "A_T": 0, "B_F": 0, "B_T": 0},
                                               {"A_F": 0, "A_T": 0, "B_F": 0, "B_T": 1}]
    assert side_states(arcs, "X_T", "A_T") == [{"A_F": 0, "A_T": 0, "B_F": 0, "B_T": 1}]


# Cell check

def test_check_passes_dr_and2():
    logic.check(dr_and2)
    logic.check(stand_in(X_T="PC & A_T & B_T", X_F="PC & (A_F | B_F)"))


@pytest.mark.parametrize("function", ["A_T & B_T", "PC & A_T & B_T | A_F & B_F", "!PC & A_T"])
def test_check_rejects_an_output_high_with_the_clock_low(function):
    with pytest.raises(logic.LogicError, match="high with PC low"):
        logic.check(stand_in(X_T=function, X_F="PC & (A_F | B_F)"))


@pytest.mark.parametrize("function", ["PC & A_T & C_T", "PC & X_F"])
def test_check_rejects_an_unknown_pin(function):
    with pytest.raises(logic.LogicError, match="no data rail or clock"):
        logic.check(stand_in(X_T=function, X_F="PC & (A_F | B_F)"))


# States and arcs of dr_chk2

RAILS = ("A_T", "A_F", "B_T", "B_F")
FORMULAS = {
    "DONE": lambda state: (state["A_F"] | state["A_T"]) & (state["B_F"] | state["B_T"]),
    "ERR": lambda state: (state["A_F"] & state["A_T"]) | (state["B_F"] & state["B_T"]),
}


def test_states_of_dr_chk2_include_the_illegal_codes():
    states = logic.states(dr_chk2)
    assert len(states) == 16
    assert len({tuple(sorted(state.items())) for state in states}) == 16
    assert states[0] == {rail: 0 for rail in RAILS}
    assert {"A_T": 1, "A_F": 1, "B_T": 0, "B_F": 0} in states
    assert not all(logic.is_legal(dr_chk2, state) for state in states)


def test_output_level_of_a_static_cell_needs_no_clock():
    illegal = {"A_T": 1, "A_F": 1, "B_T": 0, "B_F": 0}
    assert logic.output_level(dr_chk2, "ERR", illegal)
    assert not logic.output_level(dr_chk2, "DONE", illegal)


def test_static_arcs_of_dr_chk2_follow_the_formulas():
    arcs = logic.static_arcs(dr_chk2)
    assert [(arc.output, arc.related) for arc in arcs] == [(output, rail) for output in FORMULAS for rail in RAILS]

    # compare every side state with the Python formulas, apart from the expression parser
    for arc in arcs:
        formula = FORMULAS[arc.output]
        expected = [state for state in logic.states(dr_chk2) if not state[arc.related]
                    and not formula(state) and formula({**state, arc.related: 1})]
        print(f"{arc.output} from {arc.related}: {len(expected)} side states")
        assert [dict(state) for state in arc.states] == expected
        assert len(arc.states) == 3


def test_done_from_a_t_needs_a_f_low_and_pair_b_valid():
    states = side_states(logic.static_arcs(dr_chk2), "DONE", "A_T")
    assert all(state["A_F"] == 0 for state in states)
    assert sorted((state["B_T"], state["B_F"]) for state in states) == [(0, 1), (1, 0), (1, 1)]


def test_err_from_a_t_needs_a_f_high_and_pair_b_not_illegal():
    states = side_states(logic.static_arcs(dr_chk2), "ERR", "A_T")
    assert all(state["A_F"] == 1 for state in states)
    assert sorted((state["B_T"], state["B_F"]) for state in states) == [(0, 0), (0, 1), (1, 0)]


def test_no_side_state_moves_both_outputs_of_dr_chk2():
    arcs = logic.static_arcs(dr_chk2)
    for rail in RAILS:
        done = {tuple(sorted(state.items())) for state in side_states(arcs, "DONE", rail)}
        err = {tuple(sorted(state.items())) for state in side_states(arcs, "ERR", rail)}
        assert not done & err


# Static cell check

def test_check_passes_dr_chk2():
    logic.check(dr_chk2)
    logic.check(static_stand_in(DONE="A_T | A_F", ERR="A_T & A_F"))


@pytest.mark.parametrize("function", ["PC & A_T", "A_T | C_T", "DONE & A_T"])
def test_check_rejects_a_static_cell_reading_other_pins(function):
    with pytest.raises(logic.LogicError, match="no data rail"):
        logic.check(static_stand_in(DONE=function, ERR="A_F & A_T"))


@pytest.mark.parametrize("function", ["!A_T", "A_F & !B_T", "!(A_F & A_T)"])
def test_check_rejects_a_negative_unate_static_output(function):
    with pytest.raises(logic.LogicError, match="falls when"):
        logic.check(static_stand_in(DONE="A_T | A_F", ERR=function))
