* Deck with no standard cell
r1 a 0 1k
.end
