* Nodesets are left out: the decks solve their operating points at DC without them.
