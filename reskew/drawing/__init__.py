"""Drawing stage: geometry on the kit's layers from a placement."""
