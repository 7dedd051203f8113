class RecoverfitError(Exception):
    pass


class KitError(RecoverfitError):
    pass


class RawError(RecoverfitError):
    pass


class CrossingError(RecoverfitError):
    pass


class RunError(RecoverfitError):
    pass


class StimulusError(RecoverfitError):
    pass


class SearchError(RecoverfitError):
    pass
