"""Puts the repository root on sys.path so that the tests import rakz from this tree."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
