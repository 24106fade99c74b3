# Bench support for teal-vernier
