Study decks of `make study-creep`. What they run and what they showed is in the report *Weak high creep of the kuriv_cla1_4 carry chain*.
