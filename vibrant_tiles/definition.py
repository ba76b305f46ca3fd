# the pattern letter of a dummy unit
DUMMY = "D"


class DefinitionError(ValueError):
    def __init__(self, owner, field_name, message):
        super().__init__(f"{owner}: {field_name}: {message}")
        self.field = field_name
