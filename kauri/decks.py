def supply_feed():
    """The supplies through 1 nH and 0.5 ohm per domain, and the bench's own clean supply."""
    return """* SUPPLIES
vavdd avdd_pin 0 {vdd}
ravdd avdd_pin avdd_feed 0.5
lavdd avdd_feed avdd 1n
vdvdd dvdd_pin 0 {vdd}
rdvdd dvdd_pin dvdd_feed 0.5
ldvdd dvdd_feed dvdd 1n
vbench bench 0 {vdd}
"""
