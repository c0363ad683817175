"""Phase margin of every loop-gain sweep in the run folder (loop_dm_*.dat, loop_cm_*.dat)."""

import adc_measure as measure


def work():
    folder = measure.run_folder()
    found = sorted(folder.glob("loop_*.dat"))
    if not found:
        raise measure.MeasureError(f"no loop_*.dat in {folder}")
    for path in found:
        kind = path.stem.split("_")[1]
        if kind not in ("dm", "cm"):
            raise measure.MeasureError(f"{path.name}: neither dm nor cm")
        margin, unity = measure.phase_margin(*measure.read_loop(path))
        print(f"{path.stem}: {margin:.2f} deg at {unity / 1e6:.2f} MHz")
        print(f"pm_{kind}_deg = {margin:.3f}")
        print(f"ugf_{kind}_mhz = {unity / 1e6:.3f}")


if __name__ == "__main__":
    measure.main(work)
