"""Post script of the twotone bench: prints IIP3, the fitted slopes and the peak VCE"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from astavi import twotone  # noqa: E402

sys.exit(twotone.main())
