"""Layout generators: Magic device cells placed and wired with klayout.db."""
