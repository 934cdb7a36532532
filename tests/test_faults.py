import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "dac10.toml"


def patches():
    return sorted(FAULTS.glob("*.patch"))


def touched(patch):
    return re.findall(r"(?m)^\+\+\+ b/(\S+)", patch.read_text())


class Patches(unittest.TestCase):
    # signoff plants each patch in a copy of the project; one that no longer applies after
    # an edit of the file it patches would only show at the end of a sign-off run
    def test_every_patch_applies_to_the_present_tree(self):
        self.assertTrue(patches())
        for patch in patches():
            with tempfile.TemporaryDirectory() as folder:
                for name in touched(patch):
                    target = Path(folder) / name
                    target.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copy(ROOT / name, target)
                result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=folder,
                                        capture_output=True, text=True)
                self.assertEqual(result.returncode, 0, f"{patch.name}: {result.stdout}{result.stderr}")
                self.assertNotIn("offset", result.stdout, patch.name)

    def test_every_patch_says_it_is_a_test_bug(self):
        for patch in patches():
            first = patch.read_text().splitlines()[0]
            self.assertIn("deliberate test bug", first.lower(), patch.name)

    def test_every_patch_is_planted_by_a_fault(self):
        config = CONFIG.read_text()
        for patch in patches():
            self.assertIn(f'patch = "tests/faults/{patch.name}"', config, patch.name)


if __name__ == "__main__":
    unittest.main()
