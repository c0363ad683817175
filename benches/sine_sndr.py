"""SNDR of the coherent 128-sample tone."""

import argparse

import adc_measure as measure


def work():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="sine.dat")
    parser.add_argument("--edge", choices=("rise", "fall"), default="fall")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, default=61)
    options = parser.parse_args()

    folder, vdd = measure.run_folder(), measure.supply()
    table = measure.read_table(folder / options.file)
    times = measure.sample_times(table, "v(clk)", vdd, options.edge == "rise", options.first, options.count)
    codes = measure.codes_at(table, times, vdd)
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    print("codes:", " ".join(str(code) for code in codes))
    print(f"sndr_db = {measure.coherent_sndr(codes, options.cycles):.3f}")


if __name__ == "__main__":
    measure.main(work)
