"""Tests import the project's own sources first, so a planted fault in a copy of the tree is the
code under test."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
