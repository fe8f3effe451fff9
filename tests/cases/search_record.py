"""The stand-in trial of search_case.py with its calls kept in a file, because every trial runs in a child process
of its own and a list of the parent's never sees them."""

import json
from pathlib import Path

from cases.search_case import Case


class Recorded(Case):
    def __init__(self, path, stop_at=None):
        super().__init__(stop_at)
        self.path = Path(path)

    def recorded(self):
        if not self.path.is_file():
            return []
        return [json.loads(line) for line in self.path.read_text().splitlines()]

    def __call__(self, params, place):
        self.calls = self.recorded()
        with open(self.path, "a") as file:
            file.write(json.dumps(dict(params)) + "\n")
        return super().__call__(params, place)
