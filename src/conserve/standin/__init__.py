"""Schematic stand-ins of the tiles, for the write study before the tiles are laid out."""
