"""Layout generators (klayout.db) of the bitcells, from sizes/*.json and the kit's rule table."""
