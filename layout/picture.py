#!/usr/bin/env python3
"""Renders build/layout/nsq.gds with the kit's layer colours into doc/nsq_layout.png (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build/layout/nsq.gds"), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc/nsq_layout.png"), 1000, 700)


if __name__ == "__main__":
    if not (ROOT / "build/layout/nsq.gds").exists():
        sys.exit("picture: build/layout/nsq.gds is missing, run layout/nsq.py first")
    main()
