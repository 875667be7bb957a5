* Part inlined into the deck
.param t_sae_edge=60p
vpart a 0 1
