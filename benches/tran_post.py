"""Post script of the tran bench: prints the .ac, .sp and transient gains and their spread"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from astavi import tran  # noqa: E402

sys.exit(tran.main())
