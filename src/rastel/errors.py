class ParameterError(ValueError):
    """A primitive parameter outside its bound; the message is one line naming both."""
