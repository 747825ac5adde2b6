# ============================================================================
# cases.py: one test method for each named case
# ============================================================================

import subprocess
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def add_cases(test_class, names):
    for name in names:
        def test(self, name=name):
            self.check_case(name)
        test.__name__ = f"test_{name}"
        setattr(test_class, test.__name__, test)


def run_all(commands, workers, seconds):
    """Each named command's finished process, the commands run side by side.

    Every run starts its own interpreter and KLayout, which is most of its
    time, so running them in parallel keeps a suite within seconds.
    """
    def run(command):
        return subprocess.run(command, capture_output=True, text=True, timeout=seconds)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(commands, pool.map(run, commands.values())))


class CheckCases(unittest.TestCase):
    """The cases of one check, run side by side in a temporary folder.

    A case is a tuple whose leading items go to build_case, which writes its
    inputs and returns its command, and whose last two are the exit status
    and the text that must appear (stdout for status 0 and 1, stderr for 2).
    The last line of stdout must give the check's verdict.
    """
    TOOL    = None
    CASES   = {}
    WORKERS = 8

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        commands = {name: cls.build_case(folder / name, *case[:-2])
                    for name, case in cls.CASES.items()}
        cls.results = run_all(commands, workers=cls.WORKERS, seconds=120)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check_case(self, name):
        status, fragments = self.CASES[name][-2:]
        result = self.results[name]
        shown = f"\nstdout:\n{result.stdout}\nstderr:\n{result.stderr}"

        self.assertEqual(result.returncode, status, shown)
        stream = result.stderr if status == 2 else result.stdout
        for fragment in fragments:
            self.assertIn(fragment, stream, shown)

        last = result.stdout.splitlines()[-1] if result.stdout else ""
        verdict = "PASS" if status == 0 else "FAIL"
        self.assertTrue(last.startswith(f"{self.TOOL}: {verdict}"), shown)
        if status != 0:
            self.assertNotIn(f"{self.TOOL}: PASS", result.stdout, shown)


def run_built(test, views, command):
    """stdout of a check run on built views, and the text to show on a
    failure. The views must exist and the check must pass."""
    missing = [str(path) for path in views if not path.is_file()]
    if missing:
        test.fail(f"views missing, run make views first: {', '.join(missing)}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    shown = f"\nstdout:\n{result.stdout}\nstderr:\n{result.stderr}"
    test.assertEqual(result.returncode, 0, shown)
    return result.stdout, shown
