from figard.cells.description import CELLS_DIR, CellDescription, available, load, load_file

__all__ = ["CELLS_DIR", "CellDescription", "available", "load", "load_file"]
