"""Bench runs with their figures"""

from pathlib import Path

from hoist import ngspice, post

ROOT = Path(__file__).resolve().parent.parent


def evaluate(name, netlists, corner, folder, seed=None, benches=ROOT / "benches", usage=None):
    """Run one bench at one corner or sample and return every figure it gives.

    The figures are those that the deck prints and, where signoff runs a post
    script, those that the same measure takes from the deck's data.
    """
    deck = ngspice.compose(Path(benches) / f"{name}.sp", netlists, corner, seed)
    figures = ngspice.run(deck, folder, usage)
    if name in post.BENCHES:
        figures.update(post.BENCHES[name](folder))
    return figures
