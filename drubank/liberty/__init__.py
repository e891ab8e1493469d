from drubank.liberty.header import HeaderError, read_header
from drubank.liberty.writer import ModelError, format_library, library_energy, write_library

__all__ = ["HeaderError", "ModelError", "format_library", "library_energy", "read_header", "write_library"]
