import os
from dataclasses import dataclass
from pathlib import Path

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
KIT = "sky130A"


class DeckError(Exception):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise DeckError(f"no kit {kit} in $PDK_ROOT")
    return folder


@dataclass(frozen=True)
class Bit:
    """A bit cell read through one port. Its partner shares the row and the data bit on the other mux input."""
    row: int
    column: int
    port: int = 0

    @property
    def bit(self):
        return self.column // 2

    @property
    def address(self):
        return self.row * 2 + self.column % 2

    @property
    def partner(self):
        return Bit(self.row, self.column ^ 1, self.port)

    @property
    def label(self):
        return f"p{self.port}_r{self.row}_c{self.column}"
