import pytest

from eldring import slots


@pytest.fixture
def private_slots(tmp_path, monkeypatch):
    def use(count):
        monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
        monkeypatch.setattr(slots, "COUNT", count)
        monkeypatch.setattr(slots, "POLL", 0.01)
    return use
