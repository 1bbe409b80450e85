# ====================================================================
# run_python.py
# Runs the Python unit tests and records their count
# ====================================================================

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)

suite = unittest.defaultTestLoader.discover(here, pattern="*_test.py", top_level_dir=here)
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
passed = result.testsRun - failed - len(result.skipped)

# A skipped test counts as failed: every check here must run.
failed += len(result.skipped)
line = f"python: {passed} passed, {failed} failed"
os.makedirs(os.path.join(root, "build", "unit"), exist_ok=True)
with open(os.path.join(root, "build", "unit", "summary_python"), "w") as out:
    out.write(line + "\n")
print(line)
sys.exit(1 if failed or result.testsRun == 0 else 0)
