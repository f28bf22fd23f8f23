"""dial-peak: a compiler for multi-lane CML laser and line drivers on SKY130."""
__version__ = "0.1.0"
