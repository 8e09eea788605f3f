# Test configuration

import sys
from pathlib import Path

# Put the repository root on the path, so that plain pytest finds the package as python -m pytest does.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
