"""The project's own layout rule deck (architecture plan section 4)."""
