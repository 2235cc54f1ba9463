class DesignRuleError(ValueError):
    """A generator parameter breaks a kit rule or names something unknown."""

    def __init__(self, rule, value, message):
        self.rule = rule
        self.value = value
        super().__init__(f"{rule}: {message} (got {value!r})")
