# RF reader errors


class RfReadError(Exception):
    """An input file that cannot give a trustworthy figure."""
