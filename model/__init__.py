from model.parameters import LoopParameters

__all__ = ["LoopParameters"]
