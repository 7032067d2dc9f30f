/pin ("D")/,/timing/ s/max_transition : 1.5;/max_transition : 1.5x;/
