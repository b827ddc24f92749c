import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[()!*&+|^']|[01])")


def _tokens(expression):
    position = 0
    tokens = []
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read {expression!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


def evaluate(expression, values):
    """Value (0 or 1) of a Liberty function string such as "(!A) + (!B)"."""
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def primary():
        token = take()
        if token is None:
            raise ValueError(f"{expression!r} ends early")
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise ValueError(f"{expression!r} has an unclosed bracket")
        elif token in ("0", "1"):
            value = int(token)
        elif token[0].isalpha() or token[0] == "_":
            if token not in values:
                raise ValueError(f"{expression!r} names {token}, which has no value")
            value = int(bool(values[token]))
        else:
            raise ValueError(f"{expression!r} has {token!r} where a term belongs")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value |= both()
        return value

    result = either()
    if position != len(tokens):
        raise ValueError(f"{expression!r} has extra text at {tokens[position]!r}")
    return result
