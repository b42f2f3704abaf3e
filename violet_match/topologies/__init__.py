"""Sizing of each topology a spec file can name."""

import importlib

TOPOLOGIES = {"ccc_cg": "ccc_cg"}


def get(name):
    if name not in TOPOLOGIES:
        raise ValueError(f"unknown topology '{name}' (known: {', '.join(sorted(TOPOLOGIES))})")
    return importlib.import_module(f"{__name__}.{TOPOLOGIES[name]}")
