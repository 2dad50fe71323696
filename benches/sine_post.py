"""SNDR, SFDR and ENOB of the sine bench's last 128 codes; writes spectrum.txt."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibfa import measure, post


def compute():
    spectrum = measure.sine_record_spectrum(post.read_codes())
    measure.write_spectrum(post.run_folder() / "spectrum.txt", spectrum)
    return {"sndr_db": spectrum.sndr_db, "sfdr_db": spectrum.sfdr_db, "enob": spectrum.enob}


if __name__ == "__main__":
    post.main(compute)
