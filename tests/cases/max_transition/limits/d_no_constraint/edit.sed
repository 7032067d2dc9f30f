/timing_type : setup_rising;/,/^            }$/ { /rise_constraint/,/^                }$/d }
