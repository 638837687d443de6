import pytest

from sylrx.records import read_json


class RecordError(Exception):
    pass


def test_record_reads(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"code": -7, "offsets_ua": {"-40": 1.5}}')
    assert read_json(path, RecordError) == {"code": -7, "offsets_ua": {"-40": 1.5}}


def test_missing_record_fails_with_its_message(tmp_path):
    with pytest.raises(RecordError, match="sample 3 wrote nothing"):
        read_json(tmp_path / "none.json", RecordError, "sample 3 wrote nothing")
    with pytest.raises(RecordError, match="no record"):
        read_json(tmp_path / "none.json", RecordError)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"code": ')
    with pytest.raises(RecordError, match="is not JSON"):
        read_json(path, RecordError)
