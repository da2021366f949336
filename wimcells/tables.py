"""TOML tables"""

import tomllib
from pathlib import Path


def read(path, error, contents, garbled):
    """Return the table in a TOML file, or raise `error` naming the file.

    `contents` names what the file holds in the message for a file that
    cannot be read, and `garbled` in the message for one that does not parse.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"{path}: cannot read {contents} ({problem.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: garbled {garbled}: {problem}") from None
