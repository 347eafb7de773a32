# Test setup
import sys
from pathlib import Path

# Put the work tree first so that the model package imports without installing
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Let the tests import their shared fixtures
sys.path.insert(0, str(Path(__file__).resolve().parent))
