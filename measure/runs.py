"""Figures of a sign-off run"""

from pathlib import Path

from measure import model_fit

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "sf_hot")


def printed(path, name):
    """The last value that a run's log printed as 'name = number'."""
    try:
        return model_fit.printed(Path(path).read_text(), [name])[name]
    except ValueError as problem:
        raise ValueError(f"{path}: {problem}") from None


def corner_figures(runs):
    """Transistor and model access and the bitline splits at every locked corner of one sign-off run."""
    runs = Path(runs)
    figures = {"access": [], "model_access": [], "split": [], "model_split": []}
    for corner in CORNERS:
        figures["access"].append(printed(runs / "read" / corner / "post.log", "access_ns"))
        figures["split"].append(printed(runs / "read" / corner / "post.log", "split_mv"))
        figures["model_access"].append(printed(runs / "model" / corner / "command.log", "access_ns"))
        figures["model_split"].append(printed(runs / "model" / corner / "command.log", "split_mv"))
    return figures
