"""Model against transistors at the tdc bench's skews."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from gtmeas import model, modelrun, tdc

# skew, frames read, as the tdc bench reads them
POINTS = {"m150": (-150, 1), "0": (0, 4), "p150": (150, 1)}


# the model's own check on the pump levels (model/gt_model.sv)
REFUSAL = "gt_model: levels must rise"


class AgreeError(ValueError):
    """Missing, garbled or unusable input."""


class Refused(AgreeError):
    """The model refused the parameters: the pump's VINT levels do not rise."""


def read_frames(path: Path, skew: int, frames: int) -> list[list[int]]:
    """Counts n1..n7 of each frame at one skew from a model_sweep file."""
    path = Path(path)
    if not path.is_file():
        raise AgreeError(f"no model frames {path}")
    got: list[list[int]] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [int(f) for f in fields]
        except ValueError:
            raise AgreeError(f"{path}:{number}: not an integer") from None
        if len(values) != 2 + model.NCELL or values[0] != skew or values[1] != len(got):
            raise AgreeError(f"{path}:{number}: not frame {len(got)} of skew {skew}")
        if any(not 0 <= n <= model.NFRAME for n in values[2:]):
            raise AgreeError(f"{path}:{number}: a count outside 0..{model.NFRAME}")
        got.append(values[2:])
    if len(got) != frames:
        raise AgreeError(f"{path}: {len(got)} frames at {skew} ps, {frames} needed")
    return got


def transistor_ps(path: Path, frames: int) -> tuple[float, tuple[int, ...]]:
    """Mean reading of the first settled frames of a tdc run, and its registers."""
    ff = tdc.read_frames(path)
    read = tdc.settled_frames(ff, frames)
    return sum(tdc.word_ps(f.word) for f in read) / frames, ff.dk


def difference_ps(model_frames: list[list[int]], transistor: float, dk) -> float:
    """Model minus transistor reading, both through the same registers."""
    return model.reading_ps(model_frames, list(dk)) - transistor


def run_model(folder: Path, params: Path, skew: int, frames: int) -> Path:
    """The model from the logic's wake, at one skew, for the given frames."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parent.parent
    vvp = folder / "model_sweep.vvp"
    if not vvp.is_file():
        print(f"agree: building {vvp}", file=sys.stderr)
        build = modelrun.build_sweep(root, folder)
        if build.wait() != 0:
            raise AgreeError(f"iverilog exit {build.returncode}")
    out = folder / f"frames_{skew}.txt"
    print(f"agree: model at {skew} ps, {frames} frames", file=sys.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+gt_params={Path(params).resolve()}",
                          f"+from={skew}", f"+to={skew}", "+step=1", "+settle=0",
                          f"+frames={frames}", f"+out={out}"],
                         cwd=folder, capture_output=True, text=True)
    if REFUSAL in run.stdout + run.stderr:
        raise Refused(f"the model refused {params}: {REFUSAL} low < mid < high")
    if run.returncode != 0 or "model_sweep: done" not in run.stdout:
        raise AgreeError(f"model run at {skew} ps failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    return out


def figures(tdc_dir: Path, params: Path, out: Path) -> dict[str, float]:
    """Model minus transistors at each point, from a tdc run folder and a parameter file."""
    got = {}
    for name, (skew, frames) in POINTS.items():
        run = "zero" if skew == 0 else name
        measured, dk = transistor_ps(Path(tdc_dir) / run / "gt_frames.txt", frames)
        counts = read_frames(run_model(out, params, skew, frames), skew, frames)
        got[f"agree_{name}_ps"] = difference_ps(counts, measured, dk)
    return got


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m gtmeas.agree TDC_CORNER_DIR PARAMS OUT_DIR", file=sys.stderr)
        return 2
    try:
        for name, value in figures(Path(argv[0]), Path(argv[1]), Path(argv[2])).items():
            print(f"{name} = {value:.4f}")
    except (AgreeError, tdc.FrameError, model.SweepError) as e:
        print(f"agree: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
