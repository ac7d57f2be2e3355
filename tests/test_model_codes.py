import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import codes


def test_known_rows():
    assert codes.code_bits(0) == [1] * 16
    assert codes.code_bits(2) == [1, 1, 0, 0] * 4
    assert codes.code_bits(5)[:8] == [1, 0, 1, 0, 0, 1, 0, 1]


def test_products_of_the_set():
    a, b, c = (codes.signs(codes.ROWS[k]) for k in range(3))
    assert [x * y for x, y in zip(a, b)] == c
    assert [x * y for x, y in zip(a, c)] == b
    assert [x * y for x, y in zip(b, c)] == a


def test_sign_changes_and_orthogonality():
    assert [codes.sign_changes(codes.ROWS[k]) for k in range(3)] == [7, 12, 11]
    for j in range(3):
        for k in range(3):
            dot = sum(x * y for x, y in zip(codes.signs(codes.ROWS[j]), codes.signs(codes.ROWS[k])))
            assert dot == (16 if j == k else 0)


def test_vectors_file(tmp_path):
    path = tmp_path / "vectors.mem"
    codes.write_vectors(str(path))
    lines = path.read_text().split()
    assert lines[0] == "1100110011001100"
    assert lines[3] == "1" * 16
    assert len(lines) == 4


def test_row_out_of_range():
    with pytest.raises(KeyError):
        codes.ROWS[4]
