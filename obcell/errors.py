class ObcellError(Exception):
    """A user error: the CLI prints it on one line and exits non-zero. Any other exception is a bug."""
