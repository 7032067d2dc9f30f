* empty model library for decks that hold no transistors
.lib tt
.endl tt
