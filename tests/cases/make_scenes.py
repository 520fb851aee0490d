#!/usr/bin/env python3
"""Synthesised natural scenes for the logic bench, written as plain 16-bit PGM files.

The pixel values are analog levels before the converter, so they are kept at
16 bits. Eight-bit files would turn the input into a comb of levels 1.35 raw
units apart, which no sensor delivers and which the estimator rightly refuses.
"""
import argparse
from pathlib import Path

import numpy as np

WIDTH = 128
HEIGHT = 96
SEED = 20261221


def smooth_field(rng, scale):
    """Random field with detail down to about `scale` pixels, range about -1..1."""
    rows = HEIGHT // scale + 2
    columns = WIDTH // scale + 2
    coarse = rng.standard_normal((rows, columns))
    y = np.arange(HEIGHT) / scale
    x = np.arange(WIDTH) / scale
    row, column = np.floor(y).astype(int), np.floor(x).astype(int)
    fy, fx = (y - row)[:, None], (x - column)[None, :]
    fy, fx = fy * fy * (3 - 2 * fy), fx * fx * (3 - 2 * fx)
    top = coarse[row][:, column] * (1 - fx) + coarse[row][:, column + 1] * fx
    bottom = coarse[row + 1][:, column] * (1 - fx) + coarse[row + 1][:, column + 1] * fx
    return (top * (1 - fy) + bottom * fy) / 1.5


def texture(rng, finest=2, coarsest=32):
    """Octaves of smooth fields with 1/f weights."""
    field = np.zeros((HEIGHT, WIDTH))
    scale = coarsest
    while scale >= finest:
        field += smooth_field(rng, scale) * scale / coarsest
        scale //= 2
    return field / np.abs(field).max()


def sensor(rng, light):
    """Shot and read noise on a light level of 0 to 255, as 16-bit values."""
    noisy = light + rng.normal(0.0, 1.0, light.shape) * np.sqrt(0.5 + np.maximum(light, 0.0) / 64)
    return np.clip(np.rint(noisy * 257), 0, 65535).astype(int)


def gradient(rng):
    y, x = np.mgrid[0:HEIGHT, 0:WIDTH]
    light = 30 + 150 * (0.65 * y / HEIGHT + 0.35 * x / WIDTH) + 12 * smooth_field(rng, 48)
    return sensor(rng, light)


def textured(rng):
    return sensor(rng, 128 + 70 * texture(rng))


def edges(rng):
    y, x = np.mgrid[0:HEIGHT, 0:WIDTH]
    light = np.full((HEIGHT, WIDTH), 60.0)
    light[10:50, 8:60] = 200
    light[30:90, 70:120] = 110
    light[((y - 65) ** 2 + (x - 35) ** 2) < 20 ** 2] = 15
    light[5:25, 90:125] = 240
    light += 3 * smooth_field(rng, 16)
    return sensor(rng, light)


def landscape(rng):
    y, x = np.mgrid[0:HEIGHT, 0:WIDTH]
    horizon = 40 + 8 * np.sin(x / 17.0) + 5 * smooth_field(rng, 24)[0]
    sky = 220 - 90 * y / HEIGHT
    ground = 70 + 35 * texture(rng, finest=2, coarsest=16) + 30 * (y - 40) / HEIGHT
    light = np.where(y < horizon, sky, ground)
    light[(y >= 30) & (y < 70) & (x >= 85) & (x < 110)] = 150
    light[(y >= 40) & (y < 52) & (x >= 90) & (x < 97)] = 35
    light[((y - 14) ** 2 + (x - 25) ** 2) < 7 ** 2] = 255
    return sensor(rng, light)


SCENES = {
    "scene_gradient": gradient,
    "scene_texture": textured,
    "scene_edges": edges,
    "scene_landscape": landscape,
}


def write_pgm(path, image):
    lines = [f"P2\n{WIDTH} {HEIGHT}\n65535"]
    lines += [" ".join(str(value) for value in row) for row in image]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=Path(__file__).parent, type=Path)
    folder = parser.parse_args().folder
    for index, (name, make) in enumerate(SCENES.items()):
        image = make(np.random.default_rng(SEED + index))
        assert image.shape == (HEIGHT, WIDTH)
        write_pgm(folder / f"{name}.pgm", image)


if __name__ == "__main__":
    main()
