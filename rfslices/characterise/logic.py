# ----------------------------------------------------------------------------
# logic.py             Liberty Boolean expressions, parsed and evaluated
# ----------------------------------------------------------------------------
"""Liberty's function syntax: ! and ' invert, ^ before &, & (or * or a space) before | (or +)."""
from __future__ import annotations

import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'^&*|+()])")


class ExpressionError(ValueError):
    """An expression that cannot be read, or that names no pin of the cell."""


def _tokens(text: str) -> list:
    out, at = [], 0
    text = text.strip()
    while at < len(text):
        m = TOKEN.match(text, at)
        if not m:
            raise ExpressionError(f"cannot read {text!r} at {text[at:]!r}")
        out.append(m.group(1))
        at = m.end()
        # a space between two operands is an AND
        if at < len(text) and text[at].isspace():
            nxt = TOKEN.match(text, at)
            if nxt and out[-1] not in "!^&*|+(" and nxt.group(1) not in "^&*|+)'":
                out.append("&")
    return out


class _Parser:
    def __init__(self, text: str):
        self.text, self.tokens, self.at = text, _tokens(text), 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        self.at += 1
        return self.tokens[self.at - 1]

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise ExpressionError(f"cannot read {self.text!r}: {self.peek()!r} left over")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("&", tree, self.differ())
        return tree

    def differ(self):
        tree = self.unit()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.unit())
        return tree

    def unit(self):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"cannot read {self.text!r}: it ends early")
        self.take()
        if token == "!":
            tree = ("!", self.unit())
        elif token == "(":
            tree = self.either()
            if self.peek() != ")":
                raise ExpressionError(f"cannot read {self.text!r}: a bracket is not closed")
            self.take()
        elif token in ("0", "1"):
            tree = ("const", int(token))
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            tree = ("pin", token)
        else:
            raise ExpressionError(f"cannot read {self.text!r} at {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree


def parse(text: str):
    return _Parser(text).parse()


def names(text: str) -> set:
    """The pins an expression reads."""
    def walk(tree):
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "const":
            return set()
        return set().union(*(walk(t) for t in tree[1:]))
    return walk(parse(text))


def evaluate(text: str, levels: dict) -> int:
    """0 or 1 for the given pin levels; every pin named must have a level."""
    def walk(tree):
        kind = tree[0]
        if kind == "const":
            return tree[1]
        if kind == "pin":
            if tree[1] not in levels:
                raise ExpressionError(f"{text!r} names {tree[1]}, which has no level here")
            return int(levels[tree[1]])
        if kind == "!":
            return 1 - walk(tree[1])
        a, b = walk(tree[1]), walk(tree[2])
        return {"&": a & b, "|": a | b, "^": a ^ b}[kind]
    return walk(parse(text))


def states(pins, legal: str = "") -> list:
    """Every input state (dict pin -> 0/1) that the legal expression allows, in binary order."""
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        if not legal or evaluate(legal, levels):
            out.append(levels)
    return out


def when(levels: dict) -> str:
    """A Liberty `when` string for a full input state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
