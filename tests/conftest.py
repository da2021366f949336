"""Test set-up"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import the package from the checkout
sys.path.insert(0, str(ROOT))
