* the trim lines to a second channel during the search, loaded by that channel's bank switch gates alone: its other
* devices sit still while the search runs and would double the transient's cost, so they are in the ac decks only
.include trim_line.sp

* the gates of the four arms' switches of each bit, on: 7 ff a 4 um unit switch at tt
xgate4 trim2_4 vss cparasitic c=448f
xgate3 trim2_3 vss cparasitic c=224f
xgate2 trim2_2 vss cparasitic c=112f
xgate1 trim2_1 vss cparasitic c=56f
xgate0 trim2_0 vss cparasitic c=28f
