"""Wake-up: when the codes settle and when data-valid rises, from the release of pd."""

import argparse

import numpy as np

import adc_measure as measure

LATENCY = 3  # clock cycles from a sample to its code at the output


def wake_codes(table, vdd, rising=False):
    """(release of pd, sampling edges after it, codes at those edges) of a wake-up run."""
    time = measure.column(table, "time")
    releases = measure.crossings(time, measure.column(table, "v(pd)"), vdd / 2, False)
    if len(releases) != 1:
        raise measure.MeasureError(f"pd falls {len(releases)} times, where the bench releases it once")
    release = releases[0]

    edges = measure.crossings(time, measure.column(table, "v(clk)"), vdd / 2, rising)
    edges = edges[edges > release]
    if len(edges) < 4:
        raise measure.MeasureError("fewer than four clock edges after the release")
    return release, edges, measure.codes_at(table, edges, vdd)


def work():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="wake.dat")
    parser.add_argument("--edge", choices=("rise", "fall"), default="fall")
    options = parser.parse_args()

    folder, vdd = measure.run_folder(), measure.supply()
    table = measure.read_table(folder / options.file)
    release, edges, codes = wake_codes(table, vdd, options.edge == "rise")
    settled, final = measure.settle_time(edges, codes)
    standing = int(np.count_nonzero(edges >= settled))
    if standing <= LATENCY:
        raise measure.MeasureError(f"the run ends {standing} codes after the codes settle, where more than "
                                   f"the latency of {LATENCY} are needed to call them settled")
    first, lasting = measure.valid_rise(measure.column(table, "time"), measure.column(table, "v(valid)"), vdd)
    if first < release:
        raise measure.MeasureError("data-valid is high before pd is released")

    print("codes:", " ".join(str(code) for code in codes))
    print(f"final_code = {final}")
    print(f"settle_us = {(settled - release) * 1e6:.4f}")
    print(f"valid_us = {(lasting - release) * 1e6:.4f}")
    print(f"valid_margin_us = {(first - settled) * 1e6:.4f}")


if __name__ == "__main__":
    measure.main(work)
