"""Measurements on the curves that the bench decks write (benches/*.sp, wrdata).

Standard library only: benches/post.py runs these with the machine's python3,
in the project root, after each ngspice run of a deck. Every error is a
MeasureError with one line that says what is wrong; it is never a zero.
"""


class MeasureError(Exception):
    """A data file or curve that can't be measured; the message is one line."""
