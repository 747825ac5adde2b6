# ============================================================================
# cases.py: one test method for each named case
# ============================================================================

def add_cases(test_class, names):
    for name in names:
        def test(self, name=name):
            self.check_case(name)
        test.__name__ = f"test_{name}"
        setattr(test_class, test.__name__, test)
