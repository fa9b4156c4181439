import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class LogicError(ValueError):
    pass


# LIBERTY BOOLEAN EXPRESSIONS

def _tokens(expression):
    tokens, position = [], 0
    text = str(expression)
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise LogicError(f"{expression!r}: {symbol!r} is not a Liberty operator")
        tokens.append(("name", name) if name else ("constant", constant == "1") if constant else ("symbol", symbol))
        position = match.end()
    return tokens


class _Parser:
    """Precedence from loose to tight: | and +, then & and * (or two operands side by side), then ^, then ! and
    ', the order in which OpenSTA reads a pin function."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError(f"{self.expression!r}: empty expression")
        tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"{self.expression!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
            elif not (kind in ("name", "constant") or (kind, value) in (("symbol", "!"), ("symbol", "("))):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.negated()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.negated())
        return tree

    def negated(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.operand()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("symbol", "("):
            tree = self.either()
            if self.take() != ("symbol", ")"):
                raise LogicError(f"{self.expression!r}: unclosed parenthesis")
            return tree
        raise LogicError(f"{self.expression!r}: expected a pin name, 0, 1 or '(' but found {value!r}")


def parse(expression):
    return _Parser(expression).parse()


def names(expression):
    found, stack = set(), [parse(expression)]
    while stack:
        tree = stack.pop()
        if tree[0] == "name":
            found.add(tree[1])
        elif tree[0] != "constant":
            stack += tree[1:]
    return found


def _value(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not _value(tree[1], values)
    left, right = _value(tree[1], values), _value(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def evaluate(expression, values):
    missing = names(expression) - set(values)
    if missing:
        raise LogicError(f"{expression!r}: no value for {sorted(missing)}")
    return bool(_value(parse(expression), {name: bool(value) for name, value in values.items()}))


# SENSITISATION

def sensitised(expression, pin, others):
    """Every level of the pins `others` at which the expression depends on `pin` (its Boolean difference is true),
    each as a dict, in counting order. A pin of `others` that the expression does not name is held low."""
    named = names(expression)
    if pin not in named:
        raise LogicError(f"{expression!r} does not name {pin}")
    strangers = named - set(others) - {pin}
    if strangers:
        raise LogicError(f"{expression!r}: {sorted(strangers)} are neither {pin} nor a side input")
    free = [other for other in others if other in named]
    states = []
    for levels in itertools.product((False, True), repeat=len(free)):
        values = dict(zip(free, levels))
        if evaluate(expression, dict(values, **{pin: False})) != evaluate(expression, dict(values, **{pin: True})):
            states.append({other: values.get(other, False) for other in others})
    return states
