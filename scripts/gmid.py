#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

WIDTH = 10e-6
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 0.8, 1.0, 2.0, 4.0, 8.0]
VDS = 0.3
CORNERS = {
    "tt_27": ("mos_tt", 27.0),
    "ss_100": ("mos_ss", 100.0),
    "ss_0": ("mos_ss", 0.0),
    "ff_100": ("mos_ff", 100.0),
}
COLUMNS = ["ids", "gm", "gds", "cgg", "vth", "vdss", "sid", "sfl"]

DECK = """gmid sweep
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {vd}
vg g 0 0
xm1 d g 0 0 sg13_lv_{kind} w={w} l={l} ng=1 as={area} ad={area} ps={perim} pd={perim}
.control
set num_threads=1
save {saves}
dc vg {v0} {v1} {step}
wrdata {out} {saves}
.endc
.end
"""


def sweep(kind, corner, length_um, workdir):
    section, temp = CORNERS[corner]
    sign = 1.0 if kind == "nmos" else -1.0
    device = f"@n.xm1.nsg13_lv_{kind}"
    saves = " ".join(f"{device}[{name}]" for name in COLUMNS)

    # junction geometry of one finger, 0.34 um source/drain extension
    area = WIDTH * 0.34e-6
    perim = 2 * (WIDTH + 0.34e-6)
    out = workdir / f"{kind}_{corner}_{length_um}.dat"
    deck = DECK.format(models=MODELS, section=section, temp=temp, vd=sign * VDS, kind=kind,
                       w=WIDTH, l=length_um * 1e-6, area=area, perim=perim, saves=saves,
                       v0=0.0, v1=sign * 1.0, step=sign * 0.01, out=out)
    deck_path = workdir / f"{kind}_{corner}_{length_um}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed for {kind} {corner} L={length_um}: {result.stdout[-500:]}")

    raw = np.loadtxt(out)
    vgs = np.abs(raw[:, 0])
    values = {name: raw[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    rows = []
    for j in range(len(vgs)):
        ids = abs(values["ids"][j])
        if ids < 1e-12:
            continue
        gm = abs(values["gm"][j])
        gds = abs(values["gds"][j])
        cgg = abs(values["cgg"][j])
        rows.append({
            "l_um": length_um,
            "vgs": round(vgs[j], 4),
            "id_per_um": ids / (WIDTH * 1e6),
            "gm_id": gm / ids,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_hz": gm / (2 * np.pi * cgg) if cgg > 0 else 0.0,
            "vth": abs(values["vth"][j]),
            "vdsat": abs(values["vdss"][j]),
            "sid_per_um": values["sid"][j] / (WIDTH * 1e6),
            "sfl_per_um": values["sfl"][j] / (WIDTH * 1e6),
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")
    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(tmp)
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", workdir)
        jobs = [(kind, corner, length) for kind in ("nmos", "pmos")
                for corner in CORNERS for length in LENGTHS_UM]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: sweep(*job, workdir), jobs))

    tables = {}
    for (kind, corner, _), rows in zip(jobs, results):
        tables.setdefault((kind, corner), []).extend(rows)
    for (kind, corner), rows in tables.items():
        path = out_dir / f"{kind}_{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"gmid: wrote {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
