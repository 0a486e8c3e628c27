"""OTA sizing by geometric programming"""
