import math


def number(text):
    """A finite number from a printed figure, or ValueError saying why not."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def add(figures, name, text):
    """Enter a printed figure once, or ValueError."""
    if name in figures:
        raise ValueError(f"{name} printed twice")
    figures[name] = number(text)
