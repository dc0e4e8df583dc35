# ============================================================================
# conftest.py        shared fixtures for the measurement tests
# ============================================================================
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
