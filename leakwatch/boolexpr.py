from __future__ import annotations

import re
from dataclasses import dataclass

from .errors import InputError

# Liberty's grammar: `!A` and `A'` for NOT, `&`, `*` and a blank for AND, `|` and `+` for OR,
# `^` for XOR. Precedence NOT > XOR > AND > OR.


@dataclass(frozen=True)
class Expr:
    op: str            # 'var', 'const', 'not', 'and', 'or', 'xor'
    args: tuple = ()
    name: str = ""
    value: int = 0

    def eval(self, env: dict[str, int]) -> int:
        if self.op == "var":
            if self.name not in env:
                raise InputError(f"expression names {self.name}, which is not a pin or variable of the cell")
            return int(env[self.name])
        if self.op == "const":
            return self.value
        if self.op == "not":
            return 1 - self.args[0].eval(env)
        vals = [a.eval(env) for a in self.args]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        if self.op == "xor":
            out = 0
            for v in vals:
                out ^= v
            return out
        raise AssertionError(self.op)

    def names(self) -> set[str]:
        if self.op == "var":
            return {self.name}
        out: set[str] = set()
        for a in self.args:
            out |= a.names()
        return out


def _tokens(text: str) -> list[str]:
    raw = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*|[0-9][A-Za-z0-9_]*|\S", text)
    out: list[str] = []
    for tok in raw:
        ends = bool(out) and (out[-1] not in ("!", "&", "*", "|", "+", "^", "("))
        starts = tok not in ("&", "*", "|", "+", "^", ")", "'")
        if ends and starts:
            out.append("&")   # a blank between two operands is an AND
        out.append(tok)
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def fail(self, why: str):
        raise InputError(f"garbled boolean expression {self.text!r}: {why}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self) -> Expr:
        if not self.toks:
            self.fail("empty")
        e = self.or_()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return e

    def or_(self):
        args = [self.and_()]
        while self.peek() in ("|", "+"):
            self.take()
            args.append(self.and_())
        return args[0] if len(args) == 1 else Expr("or", tuple(args))

    def and_(self):
        args = [self.xor_()]
        while self.peek() in ("&", "*"):
            self.take()
            args.append(self.xor_())
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def xor_(self):
        args = [self.unary()]
        while self.peek() == "^":
            self.take()
            args.append(self.unary())
        return args[0] if len(args) == 1 else Expr("xor", tuple(args))

    def unary(self):
        tok = self.take()
        if tok is None:
            self.fail("ends early")
        if tok == "!":
            e = Expr("not", (self.unary(),))
        elif tok == "(":
            e = self.or_()
            if self.take() != ")":
                self.fail("unbalanced parenthesis")
        elif tok in ("0", "1"):
            e = Expr("const", value=int(tok))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*", tok):
            e = Expr("var", name=tok)
        else:
            self.fail(f"unexpected {tok!r}")
        while self.peek() == "'":
            self.take()
            e = Expr("not", (e,))
        return e


def parse(text: str) -> Expr:
    """Parse a Liberty boolean expression; a garbled one raises InputError."""
    if not isinstance(text, str):
        raise InputError(f"garbled boolean expression {text!r}: not a string")
    return _Parser(text.strip().strip('"')).parse()
