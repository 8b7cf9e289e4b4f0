class DartpumpError(Exception):
    """An error reported to the user as one line."""
