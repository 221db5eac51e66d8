"""The one error type the command line turns into a message and exit status 2."""


class ApcornerError(Exception):
    pass
