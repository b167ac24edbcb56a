from .waveform import MeasurementError, read_table
