def microns(nm):
    """A length in nm as the shortest decimal in um, as LEF and our messages write it."""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"
