"""Measurement and bench drivers of the jiarect RF harvester front end."""
