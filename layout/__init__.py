"""Layout generators of jelly-gm (architecture plan section 4)."""
