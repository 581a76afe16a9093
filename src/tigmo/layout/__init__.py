"""Layout generators in klayout.db: primitives, matched arrays, guard rings, router."""
