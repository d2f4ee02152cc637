"""The typical parameter file for the model's tests: model/fit_tt.params,
which must list the 5-bit trim's 32 gm codes."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIT_TT = ROOT / "model" / "fit_tt.params"


def codes(path):
    """The gm codes a parameter file lists."""
    out = []
    for line in Path(path).read_text().splitlines():
        f = line.split("#", 1)[0].split()
        if f[:1] == ["gm"]:
            out.append(int(f[1]))
    return sorted(out)


def typical(work=None):
    """model/fit_tt.params; a file without the 32 codes stops the test."""
    have = codes(FIT_TT)
    if have != list(range(32)):
        raise ValueError(f"{FIT_TT}: {len(have)} gm codes, the 5-bit trim's 32 expected; "
                         f"regenerate it with model/fit.py (make -C model fits)")
    return FIT_TT
