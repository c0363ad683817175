"""Codes of the 128-sample ramp, their missing codes and backward steps."""

import argparse

import adc_measure as measure


def work():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="ramp.dat")
    parser.add_argument("--edge", choices=("rise", "fall"), default="fall", help="clock edge at which d is read")
    parser.add_argument("--first", type=int, required=True, help="number of the edge that carries sample 0")
    parser.add_argument("--count", type=int, default=128)
    options = parser.parse_args()

    folder, vdd = measure.run_folder(), measure.supply()
    table = measure.read_table(folder / options.file)
    times = measure.sample_times(table, "v(clk)", vdd, options.edge == "rise", options.first, options.count)
    codes = measure.codes_at(table, times, vdd)
    missing, backward = measure.ramp_figures(codes)

    (folder / "ramp_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    print("codes:", " ".join(str(code) for code in codes))
    absent = sorted(set(range(measure.CODES)) - set(int(code) for code in codes))
    print("absent:", " ".join(map(str, absent)) or "none")
    print(f"missing_codes = {missing}")
    print(f"backward_steps = {backward}")


if __name__ == "__main__":
    measure.main(work)
