"""cesloadbuffer measurement and test code"""
