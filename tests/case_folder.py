import shutil
import tempfile
import unittest
from pathlib import Path


class CaseFolder(unittest.TestCase):
    """A copy of the folder CASES in a scratch folder, edited per test."""

    CASES = None

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix=self.CASES.name + "_"))
        for path in self.CASES.iterdir():
            shutil.copy(path, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))
