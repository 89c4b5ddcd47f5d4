# Device drawer tests

import json
import os
import stat

import pytest

from dhovel import kit, magic


@pytest.fixture
def cache(tmp_path):
    return tmp_path / "devices"


def fake_magic(folder, body):
    """Put a stand-in magic first on PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_nfet_terminals(cache):
    print("drawing a four-finger nfet")
    device = magic.draw("nfet", 2, 0.5, 4, cache=cache)
    assert device.cell == "nfet_w2_l0p5_nf4"
    assert len(device.terminals["source"]) == 3
    assert len(device.terminals["drain"]) == 2
    assert len(device.terminals["gate"]) == 4
    body = device.body
    for box in device.terminals["gate"]:
        assert box[1] > body[3]
    assert (cache / "nfet_w2_l0p5_nf4.gds").is_file()


def test_source_and_drain_alternate(cache):
    device = magic.draw("pfet", 1, 1, 2, cache=cache)
    source = [box[0] for box in device.terminals["source"]]
    drain = [box[0] for box in device.terminals["drain"]]
    assert source[0] < drain[0] < source[1]


def test_mim_terminals(cache):
    print("drawing a 5 x 5 um MIM unit")
    device = magic.draw("mim", 5, 5, cache=cache)
    top = device.terminal_boxes("top")[0]
    plate = device.body
    assert top.left > plate[0] and top.right < plate[2]
    assert device.terminals["bottom"][0][0] < plate[0]


def test_cache_reused(cache):
    first = magic.draw("nfet", 1, 0.5, 1, cache=cache)
    stamp = first.gds.stat().st_mtime_ns
    second = magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert second.gds.stat().st_mtime_ns == stamp
    assert second.terminals == first.terminals


def test_garbled_cache_entry_is_redrawn(cache):
    device = magic.draw("nfet", 1, 0.5, 1, cache=cache)
    info = cache / f"{device.cell}.json"
    info.write_text("{not json")
    again = magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert json.loads(info.read_text())["cell"] == device.cell
    assert again.terminals == device.terminals


@pytest.mark.parametrize("kind, w, l, nf, parameter", [
    ("nfet", 0.41, 0.5, 1, "w"),
    ("pfet", 0.42, 0.495, 1, "l"),
    ("nfet", 1, 20.005, 1, "l"),
    ("nfet", 1, 0.5, 0, "nf"),
    ("nfet", 1, 0.5, 65, "nf"),
    ("nfet", 1, 0.5, 1.5, "nf"),
    ("nfet", "wide", 0.5, 1, "w"),
    ("nfet", 1.001, 0.5, 1, "w"),
    ("nfet", float("nan"), 0.5, 1, "w"),
    ("mim", 1.995, 5, 1, "w"),
    ("mim", 5, 30.005, 1, "l"),
    ("thyristor", 1, 1, 1, "kind"),
])
def test_bad_parameters_name_the_parameter(cache, kind, w, l, nf, parameter):
    with pytest.raises(magic.DeviceError) as error:
        magic.draw(kind, w, l, nf, cache=cache)
    assert str(error.value).startswith(parameter + ":")
    assert not cache.exists() or not any(cache.iterdir())


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.42, 0.5), ("pfet", 0.42, 20.0), ("mim", 2.0, 30.0)])
def test_limits_themselves_are_accepted(cache, kind, w, l):
    device = magic.draw(kind, w, l, cache=cache)
    assert device.gds.is_file()


def test_missing_kit(cache):
    with pytest.raises(kit.KitError, match="kit: 'nokit'"):
        magic.draw("nfet", 1, 0.5, 1, kit_name="nokit", cache=cache)
    assert not cache.exists()


def test_magic_missing(cache, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(kit.KitError, match="magic: the Magic layout tool is not on PATH"):
        magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert not any(cache.iterdir())


def test_magic_failing_leaves_nothing(cache, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", "echo broken >&2; exit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(kit.KitError, match="magic: exited 3"):
        magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert not any(cache.iterdir())


def test_magic_writing_nothing_leaves_nothing(cache, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(kit.KitError, match="wrote no GDS"):
        magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert not any(cache.iterdir())


def test_magic_writing_garbage_leaves_nothing(cache, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", 'for last; do :; done; grep "gds write" "$last" | cut -d" " -f3 | xargs -I{} sh -c "echo junk > {}"')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(kit.KitError, match="unreadable"):
        magic.draw("nfet", 1, 0.5, 1, cache=cache)
    assert not any(cache.iterdir())
