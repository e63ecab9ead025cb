# Model errors


class ModelError(Exception):
    """Bad input to the model, a failed fit or a failed block simulation."""
