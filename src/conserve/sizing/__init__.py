"""Sizing of the zero-aware cell za8t and its 6T reference ref6t (`conserve size cell`)."""
