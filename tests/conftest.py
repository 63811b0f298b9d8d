"""Test setup"""

import pathlib
import sys

# Import the measurement code from scripts
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
