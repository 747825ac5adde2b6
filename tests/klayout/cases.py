# ============================================================================
# cases.py: one test method for each named case
# ============================================================================

import subprocess
from concurrent.futures import ThreadPoolExecutor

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
