"""Liberty boolean expressions: parse once, evaluate on pin states."""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class ExpressionError(ValueError):
    pass


class Expression:
    """A Liberty function, three_state, when or legal expression.

    Operators as Liberty writes them: ! and postfix ' for not, & * and a space
    for and, | + for or, ^ for xor, with the usual precedence (not, and, xor, or).
    """

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenize(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ExpressionError(f"unexpected {self.tokens[self.position][1]!r} in {text!r}")
        self.pins = sorted(self._pins(self.tree))
        self._pin_set = frozenset(self.pins)
        self._compiled = self._compile(self.tree)
        # the state searches ask for the same partial states many times
        self._known = {}

    def __call__(self, state):
        """0 or 1, or None where the state leaves a pin that matters unknown (None)."""
        if not self._pin_set <= state.keys():
            missing = sorted(self._pin_set - state.keys())
            raise ExpressionError(f"{self.text!r} needs pin {missing[0]}")
        key = tuple(state[pin] for pin in self.pins)
        if key not in self._known:
            self._known[key] = self._compiled(state)
        return self._known[key]

    # parsing

    @staticmethod
    def _tokenize(text):
        tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                tokens.append(("pin", name))
            elif constant:
                tokens.append(("const", int(constant)))
            elif other.strip():
                if other not in "!'&*|+^()":
                    raise ExpressionError(f"unknown character {other!r} in {text!r}")
                tokens.append(("op", other))
        if not tokens:
            raise ExpressionError(f"empty expression {text!r}")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("pin", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            # two operands side by side are an implied and
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "pin":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise ExpressionError(f"missing ) in {self.text!r}")
            return node
        raise ExpressionError(f"expected a pin in {self.text!r}")

    # evaluation

    def _pins(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._pins(child) for child in node[1:]))

    def _compile(self, node):
        kind = node[0]
        if kind == "pin":
            name = node[1]
            return lambda state: None if state[name] is None else (1 if state[name] else 0)
        if kind == "const":
            value = node[1]
            return lambda state: value
        if kind == "not":
            inner = self._compile(node[1])

            def invert(state):
                value = inner(state)
                return None if value is None else 1 - value
            return invert
        if kind in ("and", "or"):
            # a chain of one operator is evaluated as one list, so that wide one-hot
            # expressions do not recurse once per term
            operands = [self._compile(child) for child in self._chain(node, kind)]
            decisive = 0 if kind == "and" else 1

            def chain(state):
                unknown = False
                for operand in operands:
                    value = operand(state)
                    if value == decisive:
                        return decisive
                    if value is None:
                        unknown = True
                return None if unknown else 1 - decisive
            return chain
        left, right = self._compile(node[1]), self._compile(node[2])

        def differ(state):
            first, second = left(state), right(state)
            return None if None in (first, second) else first ^ second
        return differ

    def residual(self, state):
        """What is left of the expression once the known pins are put in, for comparing two partial states."""
        return self._residual(self.tree, state)

    def _residual(self, node, state):
        kind = node[0]
        if kind == "pin":
            value = state[node[1]]
            return node if value is None else ("const", 1 if value else 0)
        if kind == "const":
            return node
        if kind == "not":
            inner = self._residual(node[1], state)
            return ("const", 1 - inner[1]) if inner[0] == "const" else ("not", inner)
        if kind in ("and", "or"):
            decisive = 0 if kind == "and" else 1
            kept = []
            for child in self._chain(node, kind):
                part = self._residual(child, state)
                if part == ("const", decisive):
                    return part
                if part != ("const", 1 - decisive):
                    kept.append(part)
            if not kept:
                return ("const", 1 - decisive)
            return kept[0] if len(kept) == 1 else (kind, tuple(kept))
        left, right = self._residual(node[1], state), self._residual(node[2], state)
        if left[0] == "const" and right[0] == "const":
            return ("const", left[1] ^ right[1])
        return ("xor", left, right)

    def _chain(self, node, kind):
        if node[0] != kind:
            return [node]
        return self._chain(node[1], kind) + self._chain(node[2], kind)

    def polarity(self, pin):
        """How the pin enters the expression: a set of +1 and -1, with both for xor."""
        return self._polarity(self.tree, pin, 1)

    def _polarity(self, node, pin, sign):
        kind = node[0]
        if kind == "pin":
            return {sign} if node[1] == pin else set()
        if kind == "const":
            return set()
        if kind == "not":
            return self._polarity(node[1], pin, -sign)
        found = self._polarity(node[1], pin, sign) | self._polarity(node[2], pin, sign)
        if kind == "xor" and found:
            return {1, -1}
        return found
