"""Thin a wrdata table for a test case"""

import sys

import numpy

# python3 tests/cases/thin_table.py RUN/read.txt tests/cases/read_sae_slip.txt 0.005
# made read_sae_slip.txt from the read bench at tt with tests/faults/sae_ahead_of_wordline.patch applied


def thin(source, output, step_v):
    """Keep a row only where some node has moved by more than step_v since the last row kept."""
    with open(source) as stream:
        header = stream.readline().split()
    data = numpy.loadtxt(source, skiprows=1, ndmin=2)
    keep = [0]
    for index in range(1, len(data) - 1):
        if numpy.max(numpy.abs(data[index, 1:] - data[keep[-1], 1:])) > step_v:
            keep.append(index)
    keep.append(len(data) - 1)
    with open(output, "w") as stream:
        stream.write(" ".join(header) + "\n")
        for row in data[keep]:
            stream.write(f"{row[0]:.6e} " + " ".join(f"{value:.5g}" for value in row[1:]) + "\n")
    print(f"thin_table: {len(keep)} of {len(data)} rows to {output}")


if __name__ == "__main__":
    thin(sys.argv[1], sys.argv[2], float(sys.argv[3]))
