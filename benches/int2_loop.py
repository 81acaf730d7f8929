"""Phase margin, unity-gain frequency, feedback factor and DC gain of ota2's integrating loop."""

from hacmon import bench, loopgain

if __name__ == "__main__":
    bench.main(lambda: loopgain.integrator_figures(bench.run_folder() / "int2_loop.dat"))
