# Not a rule table: a list where mappings belong, and an unclosed bracket.
kit: [Act_a, 0.15
