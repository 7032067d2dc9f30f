/pin ("D")/,/timing/ s/\( *\)max_transition : 1.5;/&\n\1max_transition : 1.5;/
