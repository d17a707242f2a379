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


def holds(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def bound(row):
    """A row's limit in words, such as 'at most 5 V'."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"
