import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([!&|^+*()'])|([01]))")


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"Liberty function not understood at '{text[position:]}': {text}")
        name, operator, constant = match.groups()
        found.append(("name", name) if name else ("op", operator) if operator else ("const", constant))
        position = match.end()
    return found


class Expression:
    """A Liberty boolean function: ! & | ^ + * ' and parentheses, juxtaposition as AND."""

    def __init__(self, text):
        self.text = text
        self._tokens = tokens(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise ValueError(f"trailing text in Liberty function: {text}")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        if self._position >= len(self._tokens):
            raise ValueError(f"unexpected end of Liberty function: {self.text}")
        token = self._tokens[self._position]
        self._position += 1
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
                node = ("and", node, self._not())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                node = ("and", node, self._not())
            else:
                return node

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
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value == "1")
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in Liberty function: {self.text}")
            return node
        raise ValueError(f"Liberty function not understood: {self.text}")

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def __call__(self, values, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise KeyError(f"{node[1]} has no value in {self.text}")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self(values, node[1])
        left, right = self(values, node[1]), self(values, node[2])
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right


def when_string(state):
    """Kit form of a state: !A1&!A2&B1."""
    return "&".join(("" if value else "!") + pin for pin, value in state.items())
