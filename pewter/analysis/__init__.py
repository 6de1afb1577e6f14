"""Hand analysis of the front end."""
