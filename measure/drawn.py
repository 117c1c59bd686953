"""Which leaves a sign-off run simulated from their drawings, read from the run's inputs."""

from pathlib import PurePosixPath

LEAVES = ("rinola_core", "bias", "out_stage", "fb_divider")


def drawn_cells(inputs):
    cells = set()
    for name in inputs:
        path = PurePosixPath(name)
        if path.suffix == ".gds" or name.startswith("build/extracted/"):
            cells.add(path.stem.removesuffix("_merged"))
    return cells


def netlist_label(inputs):
    """'extracted leaves' when every leaf was drawn, 'extracted bias' and the like for fewer,
    None for a run on schematics only."""
    cells = drawn_cells(inputs)
    if not cells:
        return None
    if cells >= set(LEAVES):
        return "extracted leaves"
    return "extracted " + " and ".join(name for name in LEAVES if name in cells)
