# Views

Committed LEF abstracts and other small views go here, each rebuilt and compared in CI.
