"""Measurement, conversion and trim code of the cacrel temperature sensor."""
