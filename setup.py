from pathlib import Path

from setuptools import setup
from setuptools.command.build_py import build_py

# repository files that the commands read at run time
SHIPPED = ("data/devices.json", "data/parasitics.json", "data/driver.json", "cells/*.spice", "tests/fixtures/published_ratios.txt")


class BuildWithShippedFiles(build_py):
    """Copies each shipped file into dartpump/shipped under its repository path.

    An editable install builds nothing here, because dartpump.resources then reads the repository.
    """

    def run(self):
        super().run()
        if self.editable_mode:
            return
        for pattern in SHIPPED:
            found = sorted(Path().glob(pattern))
            if not found:
                raise FileNotFoundError(f"nothing to ship matches {pattern} in {Path().resolve()}")
            for source in found:
                target = Path(self.build_lib, "dartpump", "shipped", source)
                self.mkpath(str(target.parent))
                self.copy_file(str(source), str(target))


# setuptools builds under .setuptools, because build/ holds the outputs of make
setup(cmdclass={"build_py": BuildWithShippedFiles}, options={"build": {"build_base": ".setuptools"}})
