import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


def _merge(into, part):
    for key, value in part.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value


def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def _includes(top):
    names = top.pop("include", [])
    return [names] if isinstance(names, str) else list(names)


def read_config(path, root="."):
    # includes are relative to the project's root, as signoff reads them
    top = _load(path)
    merged = {}
    for name in _includes(top):
        _merge(merged, _load(Path(root) / name))
    _merge(merged, top)
    return merged


def included_rows(path, root="."):
    names = set()
    for name in _includes(_load(path)):
        names.update(row.get("name") for row in _load(Path(root) / name).get("spec", []))
    return names


def corner_names(config):
    names = [corner.get("name") for corner in config.get("corner", [])]
    if not names or not all(names):
        raise ConfigError("the configuration names no corners")
    return names


def spec_rows(config):
    rows = config.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise ConfigError(f"a [[spec]] row lacks its name or figure: {row}")
    return rows
