import sys

from dolmen.bench import Corner, plain_deck

for figure in plain_deck(Corner(), sys.argv[1]):
    print(figure)
