from pathlib import Path

import pytest

from vilscale.pending import PendingError, check_pending, read_pending

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_has_no_gate():
    rows = check_pending(ROOT / "signoff" / "pending")
    assert rows and all(row.reason for row in rows)


def test_rows_are_keys_and_reasons(tmp_path):
    rows = read_pending(write(tmp_path, "sample:liberty:sky130_fd_sc_hd__inv_8/tt_025C_1v80/present  missed by 6%\n"))
    assert rows[0].key.endswith("/present")


@pytest.mark.parametrize("key", ["sample:arcs", "sample:arcs:sky130_fd_sc_hd__inv_8", "sample:reference",
                                 "vilscale:gate:paths"])
def test_gate_rows_fail(tmp_path, key):
    with pytest.raises(PendingError, match="accuracy gates"):
        check_pending(write(tmp_path, f"vilscale:study:sweep  not built\n{key}  missed\n"))


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:2: "):
        read_pending(write(tmp_path, "vilscale:study:sweep  not built\nvilscale:study:basis\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(PendingError, match="not a row"):
        read_pending(write(tmp_path, "sweep is not built\n"))


def test_doubled_key_fails(tmp_path):
    with pytest.raises(PendingError, match=r"pending:3: key vilscale:a:b listed twice, first at line 1"):
        read_pending(write(tmp_path, "vilscale:a:b  one\nvilscale:c:d  two\nvilscale:a:b  three\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        read_pending(tmp_path / "pending")


def test_list_that_is_not_utf8_names_the_line(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"vilscale:a:b  one\nvilscale:c:d  caf\xe9\n")
    with pytest.raises(PendingError, match=r"pending:2: not UTF-8 text"):
        read_pending(path)
