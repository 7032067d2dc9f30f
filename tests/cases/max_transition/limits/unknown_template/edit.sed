s/rise_constraint ("constraint_3_3")/rise_constraint ("constraint_9_9")/
