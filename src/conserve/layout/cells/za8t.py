"""za8t: placeholder until drawn."""


def draw(canvas, sizes):
    raise ValueError("za8t layout not drawn yet")
