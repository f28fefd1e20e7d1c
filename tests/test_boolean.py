"""Liberty function parser tests"""
import itertools

import pytest

from ilex import boolean


def table(text, names):
    return boolean.truth_table(boolean.parse(text), names)


def reference(function, names):
    rows = []
    for index in range(1 << len(names)):
        values = [(index >> bit) & 1 for bit in range(len(names))]
        rows.append(int(bool(function(*values))))
    return tuple(rows)


# precedence, tightest first: ! then & then ^ then |
PRECEDENCE = [
    ("!A&B", lambda a, b, c: (not a) and b),
    ("!A|B", lambda a, b, c: (not a) or b),
    ("!A^B", lambda a, b, c: (not a) ^ b),
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A^B&C", lambda a, b, c: a ^ (b and c)),
    ("A&B^C", lambda a, b, c: (a and b) ^ c),
    ("A|B^C", lambda a, b, c: a or (b ^ c)),
    ("A^B|C", lambda a, b, c: (a ^ b) or c),
    ("!(A|B)&C", lambda a, b, c: (not (a or b)) and c),
    ("A|B|C", lambda a, b, c: a or b or c),
]

# Liberty forms: ' for not, * and space for and, + for or
LIBERTY_FORMS = [
    ("A'", lambda a, b, c: not a),
    ("(A+B)'", lambda a, b, c: not (a or b)),
    ("A*B+C", lambda a, b, c: (a and b) or c),
    ("A B + C", lambda a, b, c: (a and b) or c),
    ("A'B", lambda a, b, c: (not a) and b),
    ("A B'C", lambda a, b, c: a and (not b) and c),
    ("A (B+C)", lambda a, b, c: a and (b or c)),
    ("(A+B)(B+C)", lambda a, b, c: (a or b) and (b or c)),
    ("A + B ^ C", lambda a, b, c: a or (b ^ c)),
    ("A*!B", lambda a, b, c: a and not b),
    ("!A'", lambda a, b, c: a),
    ("A'' ", lambda a, b, c: a),
    ("1", lambda a, b, c: True),
    ("0", lambda a, b, c: False),
    ("A & 1", lambda a, b, c: a),
]

GARBLED = ["", "  ", "A&", "&A", "(A|B", "A|B)", "A)B", "A||B", "A$B", "A!", "()", "A+*B", "10", "1A", "~A"]


@pytest.mark.parametrize("text, function", PRECEDENCE)
def test_precedence(text, function):
    print(f"precedence: {text}")
    assert table(text, "ABC") == reference(function, "ABC")


@pytest.mark.parametrize("text, function", LIBERTY_FORMS)
def test_liberty_forms(text, function):
    print(f"Liberty form: {text}")
    assert table(text, "ABC") == reference(function, "ABC")


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_expression_fails(text):
    print(f"garbled: {text!r}")
    with pytest.raises(boolean.BooleanError) as error:
        boolean.parse(text)
    assert repr(text) in str(error.value)


def test_non_string_fails():
    print("a number instead of a function")
    with pytest.raises(boolean.BooleanError):
        boolean.parse(5)


def test_kit_functions_round_trip():
    print("kit-style functions printed and parsed again")
    names = ["A0", "A1", "A2", "A3", "S0", "S1"]
    for text in [
        "!((A1*A2)+(A0*A3))",
        "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))",
        "!(A0^A1)",
        "(S0*A1)+(!S0*A0)",
    ]:
        expr = boolean.parse(text)
        again = boolean.parse(str(expr))
        assert boolean.truth_table(again, names) == boolean.truth_table(expr, names)


def test_mux_table():
    print("mux2 table in the kit's port order")
    assert table("(!S*A0)+(S*A1)", ["A0", "A1", "S"]) == (0, 1, 0, 1, 0, 0, 1, 1)


def test_verilog_text():
    print("Verilog form")
    expr = boolean.parse("!((A1&A2)|(B1 B2)) + 0")
    assert expr.verilog() == "~(A1 & A2 | B1 & B2) | 1'b0"


def test_rename():
    print("renamed variables")
    expr = boolean.parse("A & !B").rename({"A": "X", "B": "Y"})
    assert expr.variables() == {"X", "Y"}
    assert boolean.truth_table(expr, ["X", "Y"]) == (0, 1, 0, 0)


def test_unknown_variable_fails():
    print("table over inputs that miss a variable")
    with pytest.raises(boolean.BooleanError, match="C"):
        table("A&C", "AB")


def test_every_order_of_three_inputs():
    print("tables follow the input order given")
    expr = boolean.parse("A & !B & C")
    for order in itertools.permutations("ABC"):
        rows = boolean.truth_table(expr, order)
        ones = [index for index, value in enumerate(rows) if value]
        assert len(ones) == 1
        values = {name: (ones[0] >> bit) & 1 for bit, name in enumerate(order)}
        assert values == {"A": 1, "B": 0, "C": 1}
