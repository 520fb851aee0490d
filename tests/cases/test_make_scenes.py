import importlib.util
from pathlib import Path

import numpy as np
import pytest

FOLDER = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("make_scenes", FOLDER / "make_scenes.py")
make_scenes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_scenes)


def read_pgm(path):
    words = path.read_text().split()
    assert words[0] == "P2"
    width, height, top = (int(word) for word in words[1:4])
    pixels = np.array(words[4:], int)
    assert pixels.size == width * height
    return pixels.reshape(height, width), top


def test_committed_scenes_match_the_generator(tmp_path):
    for index, (name, make) in enumerate(make_scenes.SCENES.items()):
        make_scenes.write_pgm(tmp_path / f"{name}.pgm", make(np.random.default_rng(make_scenes.SEED + index)))
        assert (tmp_path / f"{name}.pgm").read_text() == (FOLDER / f"{name}.pgm").read_text()


@pytest.mark.parametrize("name", list(make_scenes.SCENES))
def test_scene_is_a_16_bit_image_with_many_levels(name):
    pixels, top = read_pgm(FOLDER / f"{name}.pgm")
    assert pixels.shape == (make_scenes.HEIGHT, make_scenes.WIDTH)
    assert top == 65535
    assert 0 <= pixels.min() and pixels.max() <= top
    # an 8-bit comb would hold at most 256 distinct values
    assert np.unique(pixels).size > 2000


def test_sensor_keeps_levels_and_clips():
    rng = np.random.default_rng(1)
    flat = make_scenes.sensor(rng, np.full((make_scenes.HEIGHT, make_scenes.WIDTH), 100.0))
    assert abs(flat.mean() / 257 - 100) < 0.1
    assert make_scenes.sensor(rng, np.full((2, 2), 400.0)).max() == 65535
    assert make_scenes.sensor(rng, np.full((2, 2), -50.0)).min() == 0
