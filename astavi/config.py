"""Corners and specification rows of a signoff configuration"""
import math
import tomllib
from pathlib import Path

# Keys of a corner that astavi reads; any other key is a garbled corner
KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("res", "cap", "hbt")
PASSIVE_CORNERS = ("bcs", "wcs")

# Parameters that every bench of balun_lna reads
PARAMETERS = ("iref_scale",)


class ConfigError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not a readable TOML file ({error})") from None


def check(corner, source):
    """One corner with its passive corners spelt out, or raise ConfigError"""
    name = corner.get("name")
    if not isinstance(name, str) or not name:
        raise ConfigError(f"{source}: a [[corner]] has no name")
    unknown = sorted(set(corner) - KEYS)
    if unknown:
        raise ConfigError(f"{source}: corner {name} has unknown keys {', '.join(unknown)}")
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise ConfigError(f"{source}: corner {name} has no {key}")
    if corner["process"] not in PROCESSES:
        raise ConfigError(f"{source}: corner {name} has process {corner['process']!r}, not one of "
                          f"{', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        value = corner[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{source}: corner {name} has {key} = {value!r}, not a number")

    # Spell out the typical passives, since signoff takes res_typ, cap_typ and hbt_typ where a corner names none
    checked = dict(corner)
    for key in PASSIVES:
        value = corner.get(key, "typ")
        if key in corner and value not in PASSIVE_CORNERS:
            raise ConfigError(f"{source}: corner {name} has {key} = {value!r}, not one of "
                              f"{', '.join(PASSIVE_CORNERS)}")
        checked[key] = value
    params = corner.get("params")
    if not isinstance(params, dict):
        raise ConfigError(f"{source}: corner {name} has no params")
    for key in PARAMETERS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{source}: corner {name} has no numeric parameter {key}")
    return checked


def tables(config):
    """The included limits and the configuration, as (path, table) pairs"""
    config = Path(config)
    text = read_toml(config)
    if not isinstance(text.get("include"), str):
        raise ConfigError(f"{config}: no include of the locked limits")

    # Take the include from the project's root, where signoff and astavi run
    included = Path(text["include"])
    return [(included, read_toml(included)), (config, text)]


def read(config):
    """Every corner of a configuration, those of its included limits first, as a list of dicts"""
    found = []
    for source, table in tables(config):
        for corner in table.get("corner", []):
            found.append(check(corner, source))
    names = [corner["name"] for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ConfigError(f"{config}: corners named twice: {', '.join(twice)}")
    if not found:
        raise ConfigError(f"{config}: no corner")
    return found


def by_name(config):
    return {corner["name"]: corner for corner in read(config)}


def rows(config):
    """Specification rows by name, from the included limits and the configuration"""
    found = {}
    for source, table in tables(config):
        for row in table.get("spec", []):
            name = row.get("name")
            if not isinstance(name, str) or name in found:
                raise ConfigError(f"{source}: a [[spec]] row has no name or a name used twice ({name!r})")
            found[name] = row
    return found
