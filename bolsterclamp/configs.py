"""Configurations and their specification rows, read for the runs outside sign-off."""

import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from error


def spec_rows(path):
    """Every [[spec]] row of a configuration and of the files it includes."""
    data = read_toml(path)
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(name)
    return rows
