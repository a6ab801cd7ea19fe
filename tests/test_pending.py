from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def rows():
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            yield key, reason.strip()


def test_no_wildcard_row():
    assert [key for key, _ in rows() if "*" in key] == []


def test_every_row_has_a_reason():
    assert all(reason for _, reason in rows())
