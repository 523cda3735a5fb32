import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_tree(folder):
    """The tracked files of the working tree, copied into folder, without the build."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    names = [name for name in listed.decode().split("\0") if name]
    if not names:
        raise RuntimeError("git lists no tracked file")
    for name in names:
        source = ROOT / name
        # a file deleted but not yet staged is not in the copy
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def first_refused(patches, tree):
    """The first patch that git apply --check refuses on tree, with its reason, or None. git apply
    takes no fuzz, so a patch whose context has drifted is refused here though patch would land it."""
    for patch in patches:
        if not Path(patch).is_file():
            return patch, "no such file"
        done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=tree, capture_output=True, text=True)
        if done.returncode != 0:
            return patch, done.stderr.strip() or f"git apply exited with {done.returncode}"
    return None


def kept_patches():
    return sorted([*ROOT.glob("tests/faults/*.patch"), *ROOT.glob("tests/cases/**/*.patch")])


class Patches(unittest.TestCase):
    def setUp(self):
        self.tree = copy_tree(Path(self.enterContext(tempfile.TemporaryDirectory())))

    def test_every_fault_and_case_patch_applies_exactly_to_a_clean_copy(self):
        patches = kept_patches()
        self.assertGreaterEqual(len(patches), 8)
        self.assertIsNone(first_refused(patches, self.tree))

    def test_every_fault_of_the_sign_off_has_a_kept_patch(self):
        config = tomllib.loads((ROOT / "signoff/mdac.toml").read_text())
        listed = {ROOT / fault["patch"] for fault in config["fault"]}
        self.assertTrue(listed)
        self.assertLessEqual(listed, set(kept_patches()))

    def test_every_kept_patch_says_that_it_is_a_deliberate_test_bug(self):
        for patch in kept_patches():
            with self.subTest(patch.name):
                self.assertTrue(patch.read_text().startswith("Deliberate test bug: "))

    def drifted(self, name):
        """A copy of the no_guard_ring fault whose context line below the cut no longer matches."""
        text = (ROOT / "tests/faults/no_guard_ring.patch").read_text()
        context = ' \n         // source and drain straps\n'
        self.assertIn(context, text)
        path = self.tree / name
        path.write_text(text.replace(context, ' \n         // source and drain strap\n'))
        return path

    def test_a_patch_whose_context_drifted_is_refused(self):
        drifted = self.drifted("drifted.patch")
        landed = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(drifted)], cwd=self.tree, capture_output=True, text=True)
        self.assertEqual(landed.returncode, 0, landed.stdout)
        self.assertIn("fuzz", landed.stdout)
        patch, reason = first_refused([drifted], self.tree)
        self.assertEqual(patch, drifted)
        self.assertIn("patch does not apply", reason)

    def test_the_first_refused_patch_is_named_in_either_order(self):
        good = ROOT / "tests/faults/no_guard_ring.patch"
        drifted = self.drifted("drifted.patch")
        garbled = self.tree / "garbled.patch"
        garbled.write_text("--- a/src/switch.rs\n+++ b/src/switch.rs\n@@ -1 +1 @@\nnot a hunk line\n")
        self.assertEqual(first_refused([good, drifted, garbled], self.tree)[0], drifted)
        self.assertEqual(first_refused([good, garbled, drifted], self.tree)[0], garbled)

    def test_a_missing_patch_is_refused(self):
        missing = self.tree / "missing.patch"
        self.assertEqual(first_refused([missing], self.tree), (missing, "no such file"))

    def test_an_empty_patch_is_refused(self):
        empty = self.tree / "empty.patch"
        empty.write_text("")
        self.assertEqual(first_refused([empty], self.tree)[0], empty)


if __name__ == "__main__":
    unittest.main()
