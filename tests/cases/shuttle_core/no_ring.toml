module = "no_ring"
