"""Post script of the noise bench: prints the noise figure and the largest contributors

signoff runs it from the project's root after each run of benches/noise.sp. The
measurement is astavi.noise of the tree that holds this file, so a patched copy
of the project measures with its own code.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from astavi import noise  # noqa: E402

sys.exit(noise.main())
