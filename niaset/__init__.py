__version__ = "0.1.0"


class NiasetError(Exception):
    """An error the command line reports as one line, without a traceback."""


__all__ = ["NiasetError", "__version__"]
