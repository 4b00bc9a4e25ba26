"""Layout generators (klayout.db) and the LEF writer."""
