"""Readers of the OpenROAD flow's reports for the SAR logic."""
