"""chimed: generator and sign-off flow for a filterless BTL class-D audio driver on SKY130."""
__version__ = "0.1.0"
