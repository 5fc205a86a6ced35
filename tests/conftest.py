def pytest_configure(config):
    config.addinivalue_line("markers", "netlists: needs only the schematic netlists, so it runs beside the layout")
