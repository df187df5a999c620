"""Sizes a segmented resistor DAC from its matching budget and proves the sizing on SKY130."""

__version__ = "0.1.0"
