class MeasurementError(ValueError):
    """A measurement could not be made from the data given."""
