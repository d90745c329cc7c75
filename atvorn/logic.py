# ----------------------------------------------------------------------------
# logic.py : Boolean functions of the cells, parsed and evaluated
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*|[01]\b)|([!&|^()?:]))")

# binary operators from the loosest to the tightest
LEVELS = ("|", "^", "&")


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Function:
    cell: str
    output: str
    text: str                    # right-hand side as written in cell.toml
    tree: tuple

    def __call__(self, values):
        return evaluate(self.tree, values)

    def verilog(self):
        return self.text.replace("!", "~")

    def liberty(self):
        return liberty(self.tree)


# ---- parsing ---------------------------------------------------------------
def tokens(text, cell):
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip() == "":
                break
            raise LogicError(f"{cell}: function {text!r} uses an unknown "
                             f"operator at {text[position:].strip()!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Parser:
    def __init__(self, words, cell, inputs, text):
        self.words, self.cell, self.inputs, self.text = words, cell, inputs, text
        self.at = 0

    def fail(self, what):
        raise LogicError(f"{self.cell}: function {self.text!r} {what}")

    def peek(self):
        return self.words[self.at] if self.at < len(self.words) else None

    def take(self, word=None):
        found = self.peek()
        if found is None or (word is not None and found != word):
            self.fail(f"needs {word or 'an operand'} at the end"
                      if found is None else f"has {found!r} where "
                      f"{word or 'an operand'} belongs")
        self.at += 1
        return found

    def choice(self):
        condition = self.binary(0)
        if self.peek() != "?":
            return condition
        self.take("?")
        high = self.choice()
        self.take(":")
        low = self.choice()
        return ("?", condition, high, low)

    def binary(self, level):
        if level == len(LEVELS):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() == LEVELS[level]:
            self.take()
            tree = (LEVELS[level], tree, self.binary(level + 1))
        return tree

    def unary(self):
        word = self.peek()
        if word == "!":
            self.take()
            return ("!", self.unary())
        if word == "(":
            self.take()
            tree = self.choice()
            self.take(")")
            return tree
        if word is None:
            self.fail("needs an operand at the end")
        if word in ("0", "1"):
            self.take()
            return ("level", int(word))
        if not re.fullmatch(r"[A-Za-z_]\w*", word):
            self.fail(f"has {word!r} where an operand belongs")
        if word not in self.inputs:
            self.fail(f"reads {word}, which is not an input")
        self.take()
        return ("pin", word)


def parse(info):
    """The checked function of a cell.toml, 'Y = !(A & B)'."""
    match = re.fullmatch(r"\s*(\w+)\s*=\s*(.+?)\s*", info.function or "")
    if not match:
        raise LogicError(f"{info.name}: cannot read function "
                         f"{info.function!r}")
    output, text = match.groups()
    if output not in info.outputs:
        raise LogicError(f"{info.name}: function drives {output}, which is "
                         "not an output")
    parser = Parser(tokens(text, info.name), info.name, tuple(info.inputs),
                    text)
    tree = parser.choice()
    if parser.peek() is not None:
        parser.fail(f"has {parser.peek()!r} after its end")
    return Function(info.name, output, text, tree)


# ---- evaluation ------------------------------------------------------------
def evaluate(tree, values):
    kind = tree[0]
    if kind == "level":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"input {tree[1]} has no level")
        value = values[tree[1]]
        if isinstance(value, float) or value not in (0, 1):
            raise LogicError(f"input {tree[1]} = {value!r} is not 0 or 1")
        return int(value)
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    if kind == "?":
        return evaluate(tree[2] if evaluate(tree[1], values) else tree[3],
                        values)
    first, second = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": first & second, "|": first | second,
            "^": first ^ second}[kind]


# ---- Liberty text ----------------------------------------------------------
# Liberty ranks ^ above &, unlike Verilog, so an operand that is another
# binary operation always goes in parentheses, and ?: is written out.
def liberty(tree):
    return _liberty(tree)[0]


def _liberty(tree):
    """Text of a tree, and whether it can stand as an operand as it is."""
    kind = tree[0]
    if kind == "level":
        return str(tree[1]), True
    if kind == "pin":
        return tree[1], True
    if kind == "!":
        inner, bare = _liberty(tree[1])
        return ("!" + (inner if bare else f"({inner})")), True
    if kind == "?":
        condition, high, low = tree[1:]
        return _liberty(("|", ("&", condition, high),
                         ("&", ("!", condition), low)))
    operands = []
    for child in tree[1:]:
        text, bare = _liberty(child)
        operands.append(text if bare or child[0] == kind else f"({text})")
    return f" {kind} ".join(operands), False


def sensitised(info):
    """(pin, side, sense) of every input that moves the output with the
    other inputs held at the side levels; sense is +1 when it follows."""
    function = parse(info)
    for pin in info.inputs:
        others = [name for name in info.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = function({**dict(side), pin: 0})
            high = function({**dict(side), pin: 1})
            if low != high:
                yield pin, side, (1 if high > low else -1)
