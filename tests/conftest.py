def pytest_configure(config):
    config.addinivalue_line("markers", "netlists: needs only the schematic netlists, so it runs beside the layout")
    config.addinivalue_line("markers", "block: the routed block's tap floorplan, booked with the routing step")
    config.addinivalue_line("markers", "benches: the tests of the benches, booked with the benches")
