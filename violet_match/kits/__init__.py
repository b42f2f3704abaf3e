"""Kit modules: everything that names a process lives in one of these."""

import importlib

KITS = {"ihp-sg13g2": "ihp_sg13g2"}


def get(name):
    if name not in KITS:
        raise ValueError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})")
    return importlib.import_module(f"{__name__}.{KITS[name]}")
