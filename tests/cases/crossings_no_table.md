loop tt: dc_gain_db=108.9
no table here
