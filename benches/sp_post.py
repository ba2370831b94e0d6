"""Post script of the sp bench: prints its figures and writes balun_lna.s3p into the run folder

signoff runs it from the project's root after each run of benches/sp.sp. The
measurement is astavi.rf of the tree that holds this file, so a patched copy
of the project measures with its own code.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from astavi import rf  # noqa: E402

sys.exit(rf.main())
