"""The one error the characteriser raises: a figure that cannot be made is never a zero or a skip."""


class CharError(Exception):
    """A characterisation step could not run or gave no usable figure."""
