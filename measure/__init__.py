"""Measurement of DAWIF bitstreams: sinc3 decimation, tone fits and supply power."""
