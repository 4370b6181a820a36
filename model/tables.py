"""Measured tables for the model: the detector and pump's charge against skew, fb's delay by modulus and
C2 at ctrl, read from a JSON file beside a parameter set."""

import json

from model.divider import MODULUS_HIGH, MODULUS_LOW

FIELDS = ("skew", "skew_charge", "fb_delay", "c2_ctrl")


class TableError(ValueError):
    pass


def read_tables(path):
    """The four table fields of a file, which must all be there; any other key (a note, the corner, the
    generator) is left out."""
    try:
        with open(path) as file:
            data = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise TableError(f"{path}: the tables must be a JSON object")
    missing = [name for name in FIELDS if name not in data]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    tables = {name: data[name] for name in FIELDS}
    moduli = {int(modulus) for modulus in tables["fb_delay"]}
    if moduli != set(range(MODULUS_LOW, MODULUS_HIGH + 1)):
        raise TableError(f"{path}: fb_delay holds moduli {sorted(moduli)}, not {MODULUS_LOW} to {MODULUS_HIGH}")
    if not tables["skew_charge"]:
        raise TableError(f"{path}: skew_charge holds no sample")
    return tables


def with_tables(params, path):
    """The parameter set with the tables of the file in it."""
    return params.replace(**read_tables(path))
