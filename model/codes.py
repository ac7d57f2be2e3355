"""Walsh-16 codes of the set as Hadamard rows, and the code pin's convention."""

import argparse
import os

CHIPS = 16
ROWS = {0: 2, 1: 5, 2: 7, 3: 0}   # code_sel to Hadamard row: A, B, C and the 4-path mode


def chip_sign(row, chip):
    """Row k of the 16 x 16 Hadamard matrix at chip n: (-1)^popcount(k AND n)."""
    return -1 if bin(row & chip).count("1") % 2 else 1


def signs(row):
    return [chip_sign(row, chip) for chip in range(CHIPS)]


def code_bits(row):
    """The code pin over one period: 1 for a +1 chip, so chip 0 reads 1 for every row."""
    return [1 if sign > 0 else 0 for sign in signs(row)]


def sign_changes(row):
    """Sign changes between the chips of one period."""
    values = signs(row)
    return sum(values[n] != values[n + 1] for n in range(CHIPS - 1))


def write_vectors(path):
    """One line per code_sel, chip 0 first, as $readmemb reads it."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as out:
        for code_sel in sorted(ROWS):
            out.write("".join(str(bit) for bit in code_bits(ROWS[code_sel])) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vectors", default="build/model/code_vectors.mem")
    args = parser.parse_args()
    write_vectors(args.vectors)
    print(f"codes: {args.vectors}")


if __name__ == "__main__":
    main()
