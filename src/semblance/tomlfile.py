"""Reads a TOML input; a missing or garbled file raises the caller's error naming the file."""

from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any


def read(path: str | Path, error: type[Exception], missing: str) -> dict[str, Any]:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as e:
        raise error(f"{path}: not valid TOML: {e}") from None
