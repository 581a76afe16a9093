"""Tigmo: sizing and sign-off of micropower bias and reference cells on SKY130."""
__version__ = "0.1.0"


class TigmoError(Exception):
    """An error the user can act on; the CLI prints it as one line."""
