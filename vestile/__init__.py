"""SKY130 layout generators"""
