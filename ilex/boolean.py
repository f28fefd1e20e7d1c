"""Liberty boolean functions"""
import re
from typing import NamedTuple


class BooleanError(ValueError):
    pass


class Expr(NamedTuple):
    op: str
    args: tuple

    def variables(self):
        if self.op == "var":
            return frozenset(self.args)
        if self.op == "const":
            return frozenset()
        return frozenset().union(*(arg.variables() for arg in self.args))

    def evaluate(self, values):
        """Value (0 or 1) of the expression for VALUES, a mapping of variable to 0 or 1."""
        if self.op == "var":
            name = self.args[0]
            if name not in values:
                raise BooleanError(f"no value for {name!r} in {self}")
            return 1 if values[name] else 0
        if self.op == "const":
            return self.args[0]
        if self.op == "not":
            return 1 - self.args[0].evaluate(values)
        left, right = (arg.evaluate(values) for arg in self.args)
        if self.op == "and":
            return left & right
        if self.op == "xor":
            return left ^ right
        return left | right

    def rename(self, names):
        """Copy with every variable in the mapping NAMES replaced by its new name."""
        if self.op == "var":
            return var(names.get(self.args[0], self.args[0]))
        if self.op == "const":
            return self
        return Expr(self.op, tuple(arg.rename(names) for arg in self.args))

    def text(self, symbols=None):
        symbols = symbols or LIBERTY
        if self.op == "var":
            return self.args[0]
        if self.op == "const":
            return symbols["const"][self.args[0]]
        if self.op == "not":
            inner = self.args[0]
            body = inner.text(symbols)
            if inner.op not in ("var", "const", "not"):
                body = f"({body})"
            return symbols["not"] + body
        parts = []
        for arg in self.args:
            body = arg.text(symbols)
            if PRECEDENCE[arg.op] < PRECEDENCE[self.op]:
                body = f"({body})"
            parts.append(body)
        return f" {symbols[self.op]} ".join(parts)

    def verilog(self):
        return self.text(VERILOG)

    def __str__(self):
        return self.text()


LIBERTY = {"not": "!", "and": "&", "xor": "^", "or": "|", "const": ("0", "1")}
VERILOG = {"not": "~", "and": "&", "xor": "^", "or": "|", "const": ("1'b0", "1'b1")}
PRECEDENCE = {"or": 1, "xor": 2, "and": 3, "not": 4, "var": 5, "const": 5}


def var(name):
    return Expr("var", (name,))


def const(value):
    return Expr("const", (1 if value else 0,))


TOKEN = re.compile(r"(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")
OPERATORS = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}


def tokenize(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise BooleanError(f"unexpected {text[position]!r} at column {position + 1} of {text!r}")
        name, digit, symbol = match.groups()
        if name:
            tokens.append(("name", name, position))
        elif digit:
            tokens.append(("const", int(digit), position))
        else:
            tokens.append((symbol, symbol, position))
        position = match.end()


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][0]
        return None

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, message):
        if self.index < len(self.tokens):
            where = f"at column {self.tokens[self.index][2] + 1}"
        else:
            where = "at the end"
        raise BooleanError(f"{message} {where} of {self.text!r}")

    # grammar, loosest first: | +, then ^, then & * and juxtaposition, then !, then postfix '
    def parse(self):
        if not self.tokens:
            raise BooleanError(f"empty function {self.text!r}")
        expr = self.parse_or()
        if self.peek() is not None:
            self.fail(f"unexpected {self.tokens[self.index][1]!r}")
        return expr

    def parse_or(self):
        expr = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            expr = Expr("or", (expr, self.parse_xor()))
        return expr

    def parse_xor(self):
        expr = self.parse_and()
        while self.peek() == "^":
            self.take()
            expr = Expr("xor", (expr, self.parse_and()))
        return expr

    def parse_and(self):
        expr = self.parse_not()
        while True:
            kind = self.peek()
            if kind in ("&", "*"):
                self.take()
            elif kind not in ("name", "const", "(", "!"):
                return expr
            expr = Expr("and", (expr, self.parse_not()))

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return Expr("not", (self.parse_not(),))
        return self.parse_postfix()

    def parse_postfix(self):
        expr = self.parse_primary()
        while self.peek() == "'":
            self.take()
            expr = Expr("not", (expr,))
        return expr

    def parse_primary(self):
        kind = self.peek()
        if kind == "name":
            return var(self.take()[1])
        if kind == "const":
            return const(self.take()[1])
        if kind == "(":
            self.take()
            expr = self.parse_or()
            if self.peek() != ")":
                self.fail("missing ')'")
            self.take()
            return expr
        if kind is None:
            self.fail("missing operand")
        self.fail(f"unexpected {self.tokens[self.index][1]!r}")


def parse(text):
    """Expression tree of a Liberty function such as "!((A1&A2)|(B1 B2))" or "(A+B)'"."""
    if not isinstance(text, str):
        raise BooleanError(f"function {text!r} is not a string")
    return Parser(text).parse()


def truth_table(expr, inputs):
    """Output bits for every input vector, where bit i of the vector index is INPUTS[i]."""
    inputs = list(inputs)
    unknown = expr.variables() - set(inputs)
    if unknown:
        raise BooleanError(f"{expr} uses {', '.join(sorted(unknown))}, which are not among {inputs}")
    table = []
    for index in range(1 << len(inputs)):
        values = {name: (index >> bit) & 1 for bit, name in enumerate(inputs)}
        table.append(expr.evaluate(values))
    return tuple(table)
