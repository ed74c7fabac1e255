"""TOML files of the project, read with their errors named."""

import tomllib


def read_toml(path, error):
    """The table in the file at `path`; a missing or garbled file raises `error` with its path."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None
