"""Transfer curve and endpoint error of one convert run, as a PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from whiga.convert import COLUMNS, CONVERSIONS, conversions
from whiga.linearity import endpoint_fit, ideal_codes
from whiga.wrdata import read_wrdata


def main(folder, output, title):
    data = read_wrdata(f"{folder}/convert.txt", COLUMNS)
    _, inputs, codes = conversions(data)
    steady = slice(1, CONVERSIONS - 1)
    vin, code = inputs[steady], codes[steady].astype(float)

    _, _, error = endpoint_fit(vin, code)
    # quantisation alone puts the endpoint error anywhere within +-1 LSB, so
    # the code is also shown against an ideal quantiser of the same input
    against_ideal = code - ideal_codes(vin)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(vin, code, "o", markersize=4, label="16 dc inputs")
    top.plot(inputs[0], codes[0], "s", markersize=5, fillstyle="none",
             label="first conversion after power-down")
    top.plot(vin, 512 + vin / 1.2 * 1024, "-", linewidth=0.8, color="grey", label="ideal")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.set_title(title, fontsize=8)
    bottom.axhline(2, color="red", linewidth=0.8)
    bottom.axhline(-2, color="red", linewidth=0.8)
    bottom.plot(vin, error, "o-", markersize=3, label="after endpoint fit")
    bottom.plot(vin, against_ideal, "s", markersize=4, fillstyle="none",
                label="code - ideal quantiser code")
    bottom.set_ylabel("error (LSB)")
    bottom.legend(fontsize=6)
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:4])
