# ------------------------------------------------------------------------------
# logic.py            Liberty boolean expressions
# ------------------------------------------------------------------------------
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class ExpressionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for name, const, other in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif other.strip():
            tokens.append(("op", other))
    return tokens


class _Parser:
    # precedence: ! and postfix ' bind tightest, then & * and juxtaposition,
    # then ^, then | +
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.pos = 0

    def peek(self):
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.pos += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.parse_or()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected '{self.peek()[1]}' in '{self.text}'")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while True:
            token = self.peek()
            if token in (("op", "*"), ("op", "&")):
                self.take()
            elif token is None or token[0] == "op" and token[1] not in "(!":
                return tree
            tree = ("and", tree, self.parse_not())

    def parse_not(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise ExpressionError(f"expression ends early: '{self.text}'")
        kind, value = token
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise ExpressionError(f"missing ')' in '{self.text}'")
            return tree
        raise ExpressionError(f"unexpected '{value}' in '{self.text}'")


def parse(text):
    return _Parser(text).parse()


def names(text):
    found = []

    def walk(tree):
        if tree[0] == "name":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "const":
            for branch in tree[1:]:
                walk(branch)
    walk(parse(text))
    return found


def evaluate(text, values):
    def walk(tree):
        kind = tree[0]
        if kind == "name":
            if tree[1] not in values:
                raise ExpressionError(f"no value for {tree[1]} in '{text}'")
            return int(bool(values[tree[1]]))
        if kind == "const":
            return tree[1]
        if kind == "not":
            return 1 - walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right
    return walk(parse(text))
