"""Mean codes of the transistor modulator at -0.5, 0 and +0.5 FS DC against the model on the same inputs."""

import subprocess
from pathlib import Path

import numpy as np

import model as model_bench
from hacmon import bench, codes, modulator
from hacmon.speed import run_statistics
from hacmon.spicedata import DataError, read_wrdata
from wake_codes import STANDARD_CELLS, inline, setting

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
SETTLE = 32
COUNT = 128
POINTS = {"m05": -0.5, "zero": 0.0, "p05": 0.5}
NAMES = ["code3", "code2", "code1", "code0", "valid", "inp", "inn", "y1p", "y1n"]


def corner_blocks():
    """Block parameters of the model at this corner, from the model bench's own runs."""
    return model_bench.corner_blocks()[0]


def deck_text(level_fs):
    """The agree deck on this corner's models and cells, at an input of level_fs."""
    title, *body = inline(DECK)
    header = [title,
              f".include {setting('SIGNOFF_HEADER')}",
              f".include {setting('SIGNOFF_NETLIST')}",
              f".include {Path(setting('PDK_ROOT')) / STANDARD_CELLS}",
              f".param input_v={level_fs * bench.FULL_SCALE_V:.6g}"]
    return "\n".join(header + body) + "\n"


# One ngspice process a record, all three at once. Icarus through d_cosim serves one instance a process
# (see wake_codes), and each record gets its own folder for its data and statistics.
def simulate_points(points):
    """Run the deck at every point, each in a folder of its own, and read the records."""
    running = {}
    for name, level_fs in points.items():
        folder = bench.run_folder() / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("agree.dat", "rusage.log"):
            (folder / stale).unlink(missing_ok=True)
        (folder / "agree.sp").write_text(deck_text(level_fs))
        log = open(folder / "agree.log", "w")
        running[name] = (folder, log, subprocess.Popen(["ngspice", "-b", "agree.sp"], cwd=folder, stdout=log,
                                                       stderr=subprocess.STDOUT))

    failed = []
    for name, (folder, log, process) in running.items():
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"{name} (ngspice stopped with code {process.returncode})")
    if failed:
        raise DataError("failed records: " + ", ".join(failed))

    return {name: read_record(folder) for name, (folder, _, _) in running.items()}


def read_record(folder):
    """The waveforms of one finished run; a run that stopped early fails."""
    statistics = folder / "rusage.log"
    if not statistics.is_file():
        raise DataError(f"{statistics} not found, the transient did not finish")
    log = (folder / "agree.log").read_text()
    run_statistics(statistics.read_text(), log)
    for line in log.splitlines():
        if line.strip().lower().startswith("error"):
            raise DataError(f"{folder.name}: {line.strip()}")
    return read_wrdata(folder / "agree.dat", NAMES)


def point_means(data, vddd, blocks):
    """Transistor and model mean codes of one record over the counted window, with its input and window term."""
    found, instants = bench.sampled_codes(data, vddd, SETTLE + COUNT + 1)
    u = codes.differential_fs(data, "inp", "inn", instants)
    y1 = codes.differential_fs(data, "y1p", "y1n", instants)
    kept = slice(SETTLE, SETTLE + COUNT)

    # the model starts from reset at the first code, as the circuit leaves its wake-up reset
    model = modulator.simulate(blocks, u)
    model_codes = model["codes"][:SETTLE + COUNT]
    if np.any(model_codes[kept] == modulator.RESET):
        raise DataError("the model spent a counted sample in overload reset")

    input_fs = float(np.mean(u[kept]))
    error = codes.mean_code_error(found, input_fs, SETTLE, COUNT)
    return {
        "input": input_fs,
        # the mean code first, so equal code sums give equal means
        "tr": float(codes.level(np.mean(found[kept]))),
        "model": float(codes.level(np.mean(model_codes[kept]))),
        "window": codes.window_term(y1, SETTLE, COUNT, blocks.c1),
        "window_model": codes.window_term(model["y1"], SETTLE, COUNT, blocks.c1),
        "error": error,
    }


def rms_pct_fs(transistor_means, model_means):
    """Rms over the points of transistor mean minus model mean, in % FS."""
    transistor_means = np.asarray(transistor_means, dtype=float)
    model_means = np.asarray(model_means, dtype=float)
    if transistor_means.shape != model_means.shape or transistor_means.size == 0:
        raise DataError("the transistor and model means do not pair up")
    if not np.all(np.isfinite(transistor_means)) or not np.all(np.isfinite(model_means)):
        raise DataError("a mean is not a number")
    return 100.0 * float(np.sqrt(np.mean((transistor_means - model_means) ** 2)))


def figures_of(means):
    """The figures of every point and their rms, from point_means results by point name."""
    names = list(means)
    figures = {"rms_pct_fs": rms_pct_fs([means[name]["tr"] for name in names],
                                        [means[name]["model"] for name in names])}
    for name in names:
        point = means[name]
        figures[f"input_{name}_fs"] = point["input"]
        figures[f"mean_tr_{name}_fs"] = point["tr"]
        figures[f"mean_model_{name}_fs"] = point["model"]
        figures[f"diff_{name}_pct_fs"] = 100.0 * (point["tr"] - point["model"])
        figures[f"window_{name}_pct_fs"] = point["window"]
        figures[f"window_model_{name}_pct_fs"] = point["window_model"]
        figures[f"err_tr_{name}_pct_fs"] = point["error"]
        figures[f"err_tr_corrected_{name}_pct_fs"] = point["error"] + point["window"]
    return figures


def measure():
    vddd = bench.parameter("vddd")
    blocks = corner_blocks()
    records = simulate_points(POINTS)
    figures = figures_of({name: point_means(data, vddd, blocks) for name, data in records.items()})
    figures["cpu_s"] = model_bench.cpu_seconds()
    return figures


if __name__ == "__main__":
    bench.main(measure)
