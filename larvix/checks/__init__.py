"""Layout checks of the matrix that no extraction sees."""
